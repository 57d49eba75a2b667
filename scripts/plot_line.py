#!/usr/bin/env python3
"""Plot doc/vref_supply.png: trimmed VREF from 2.5 to 5.5 V at tt, slow_cold and fast_hot."""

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
    """The line bench at the corner's own temperature, as the sign-off row takes it."""
    temp = kit.corners()[corner]["temp"]
    setup = bench.Setup(header=kit.header(corner), netlist=kit.netlist(),
                        folder=ROOT / "build" / "plots" / f"line_{corner}")
    try:
        return bench.line(setup, temp)
    except (bench.BenchError, spice.SpiceError, ValueError) as error:
        return f"{corner}: {error}"


def main() -> int:
    outcomes = dict(zip(CORNERS, records.run_parallel(run, CORNERS)))
    failed = [outcome for outcome in outcomes.values() if isinstance(outcome, str)]
    if failed:
        for message in failed:
            print(f"plot_line: {message}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    lowest = min(point.vref_v for outcome in outcomes.values() for point in outcome.points)
    highest = max(point.vref_v for outcome in outcomes.values() for point in outcome.points)
    for (corner, outcome), colour in zip(outcomes.items(), COLOURS):
        temp = kit.corners()[corner]["temp"]
        line = outcome.figures["line_mv_per_v"]
        axis.plot([point.vdd for point in outcome.points],
                  [point.vref_v for point in outcome.points], color=colour, marker="o",
                  markersize=2.5, label=f"{corner}, code {outcome.trim.code}, {temp:g} C, "
                                        f"{line:.2f} mV/V")
        print(f"{corner}: line_mv_per_v = {line:.4g} at code {outcome.trim.code}, {temp:g} C")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("VREF (V)")
    axis.ticklabel_format(axis="y", useOffset=False)

    # headroom above the curves for the legend
    span = highest - lowest
    axis.set_ylim(lowest - 0.05 * span, highest + 0.4 * span)
    axis.set_title("Trimmed VREF against supply, line regulation in the legend\n"
                   "schematic, scripts/plot_line.py", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "vref_supply.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
