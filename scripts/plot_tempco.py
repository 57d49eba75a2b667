#!/usr/bin/env python3
"""Plot doc/vref_temperature.png: trimmed VREF from -40 to 125 C at tt, slow_cold and fast_hot."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import bench, kit, records, spice  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = ("tab:blue", "tab:green", "tab:red")


def run(corner: str):
    """The tempco bench at the corner's own supply, as the sign-off row takes it."""
    vdd = kit.corners()[corner]["vdd"]
    setup = bench.Setup(header=kit.header(corner), netlist=kit.netlist(),
                        folder=ROOT / "build" / "plots" / f"tempco_{corner}")
    try:
        return bench.tempco(setup, vdd)
    except (bench.BenchError, spice.SpiceError, ValueError) as error:
        return f"{corner}: {error}"


def main() -> int:
    outcomes = dict(zip(CORNERS, records.run_parallel(run, CORNERS)))
    failed = [outcome for outcome in outcomes.values() if isinstance(outcome, str)]
    if failed:
        for message in failed:
            print(f"plot_tempco: {message}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for (corner, outcome), colour in zip(outcomes.items(), COLOURS):
        vdd = kit.corners()[corner]["vdd"]
        tempco = outcome.figures["tempco_ppm"]
        axis.plot([point.temp for point in outcome.points],
                  [point.vref_v for point in outcome.points], color=colour, marker="o",
                  markersize=2.5, label=f"{corner}, code {outcome.trim.code}, {vdd:g} V, "
                                        f"{tempco:.1f} ppm/C")
        print(f"{corner}: tempco_ppm = {tempco:.4g} at code {outcome.trim.code}, {vdd:g} V")
    axis.axhline(1.2, color="gray", linewidth=0.8, linestyle="--", label="1.2 V target")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (V)")
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.set_title("Trimmed VREF against temperature, box tempco in the legend\n"
                   "schematic, scripts/plot_tempco.py", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    (ROOT / "doc").mkdir(exist_ok=True)
    figure.savefig(ROOT / "doc" / "vref_temperature.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
