#!/usr/bin/env python3
"""Print PSRR against frequency at tt after trim, from the schematic, and plot doc/psrr.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import bench, kit, records, spice  # noqa: E402

CORNER = "tt"
PLOT = ROOT / "doc" / "psrr.png"
LIMIT_DB = 30
STRETCH_DB = 40


def plot(curve: bench.PsrrCurve, temp: float, vdd: float) -> None:
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogx(curve.frequency_hz, curve.psrr_db, label=f"code {curve.trim.code}")
    axis.axhline(LIMIT_DB, color="gray", linewidth=0.8, linestyle="--",
                 label=f"{LIMIT_DB} dB at 10 kHz (stretch {STRETCH_DB} dB)")
    axis.axhline(STRETCH_DB, color="gray", linewidth=0.8, linestyle=":")
    axis.axvline(bench.PSRR_FREQUENCY, color="gray", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_xlim(curve.frequency_hz[0], curve.frequency_hz[-1])
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title(f"PSRR after trim, 10 pF load, {temp:g} C, {vdd:g} V\n"
                   f"schematic, {CORNER}, scripts/psrr_sweep.py", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOT)


def main() -> int:
    corner = kit.corners()[CORNER]
    temp, vdd = corner["temp"], corner["vdd"]
    setup = bench.Setup(header=kit.header(CORNER), netlist=kit.netlist(),
                        folder=ROOT / "build" / "psrr_sweep")
    try:
        curve = bench.psrr_sweep(setup, temp, vdd)
    except (bench.BenchError, spice.SpiceError, ValueError) as error:
        print(f"psrr_sweep: {error}", file=sys.stderr)
        return 1

    print(f"Written by scripts/psrr_sweep.py from an AC run of the schematic at {CORNER} "
          f"({temp:g} C, {vdd:g} V), code {curve.trim.code} after trim, 10 pF load, "
          f"{records.netlist_revision()}.")
    print()
    print("frequency (Hz)  PSRR (dB)")
    for frequency, psrr in zip(curve.frequency_hz, curve.psrr_db):
        print(f"{frequency:14.4g}  {psrr:9.2f}")
    plot(curve, temp, vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
