#!/usr/bin/env python3
"""Plot doc/trim_transfer.png: VREF at every trim code at tt, 27 C and 3.6 V against the law."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import bench, kit, ladder, measure, records, spice, transfer  # noqa: E402

CORNER = "tt"
CODES = tuple(range(ladder.CODE_MAX + 1))
FOLDER = ROOT / "build" / "plots" / "trim_transfer"

# codes whose operating points are held against a part started by a supply ramp
STARTED_CODES = (0, ladder.NOMINAL_CODE, ladder.CODE_MAX)


def setup(name: str) -> bench.Setup:
    return bench.Setup(header=kit.header(CORNER), netlist=kit.netlist(), folder=FOLDER / name)


def started(code: int):
    try:
        return bench.transient_point(setup(f"started_{code}"), code, bench.TRIM_TEMP,
                                     bench.TRIM_VDD, "started")
    except (bench.BenchError, spice.SpiceError) as error:
        return f"code {code}: {error}"


def operating(code: int):
    try:
        return bench.op_point(setup(f"code_{code}"), code, bench.TRIM_TEMP, bench.TRIM_VDD, "op")
    except (bench.BenchError, spice.SpiceError) as error:
        return f"code {code}: {error}"


def main() -> int:
    parts = dict(zip(STARTED_CODES, records.run_parallel(started, STARTED_CODES)))
    points = dict(zip(CODES, records.run_parallel(operating, CODES)))
    failed = [value for value in (*parts.values(), *points.values()) if isinstance(value, str)]
    for code, part in parts.items():
        if isinstance(part, bench.Point) and isinstance(points[code], bench.Point):
            moved = points[code].vref_v - part.vref_v
            if abs(moved) > bench.SWEEP_AGREEMENT_V:
                failed.append(f"code {code}: the operating point lies {moved * 1e3:+.3f} mV from "
                              "the part started by a supply ramp, so it is not the started state")
    if failed:
        for message in failed:
            print(f"plot_trim: {message}", file=sys.stderr)
        return 1

    # the production measurement is the started part at the nominal code
    measured = parts[ladder.NOMINAL_CODE].vref_v
    vref = {code: point.vref_v for code, point in points.items()}
    errors = transfer.law_errors_mv(vref, measured, ladder.NOMINAL_CODE)
    law = {code: transfer.law_vref(measured, ladder.NOMINAL_CODE, code) for code in CODES}
    worst_code = max(errors, key=lambda code: abs(errors[code]))
    worst = measure.worst_signed(errors.values())
    step_code, step = transfer.largest_step_pct(vref)

    print(f"Trim transfer of the schematic at {CORNER}, {bench.TRIM_TEMP} C, {bench.TRIM_VDD} V, "
          f"{records.netlist_revision()}")
    print(f"measured VREF at code {ladder.NOMINAL_CODE}: {measured:.5f} V")
    print(f"VREF at code 0: {vref[0]:.5f} V, at code {ladder.CODE_MAX}: "
          f"{vref[ladder.CODE_MAX]:.5f} V")
    print(f"worst difference from the law: {worst:+.3f} mV at code {worst_code} "
          f"({100 * worst * 1e-3 / law[worst_code]:+.4f}%)")
    print(f"largest step: {step:.3f}% from code {step_code - 1} to {step_code}")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(CODES, [law[code] for code in CODES], color="gray", linewidth=1,
               label=f"law from {measured:.4f} V at code {ladder.NOMINAL_CODE}")
    upper.plot(CODES, [vref[code] for code in CODES], linestyle="none", marker="o", markersize=2.5,
               label="transistors")
    upper.axhline(ladder.TARGET_VREF, color="gray", linewidth=0.8, linestyle="--")
    upper.set_ylabel("VREF (V)")
    upper.legend(loc="upper left", fontsize=8)
    lower.plot(CODES, [errors[code] for code in CODES], marker="o", markersize=2.5)
    lower.axhline(0, color="gray", linewidth=0.8)
    lower.set_ylabel("minus law (mV)")
    lower.set_xlabel("trim code")
    lower.set_xlim(0, ladder.CODE_MAX)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    upper.set_title(f"Trim transfer, {CORNER}, {bench.TRIM_TEMP} C, {bench.TRIM_VDD} V\n"
                    "schematic, scripts/plot_trim.py", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim_transfer.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
