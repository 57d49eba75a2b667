#!/usr/bin/env python3
"""Command benches after trim (accuracy, tempco, line, psrr), run by signoff once per corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import bench, spice  # noqa: E402

BENCHES = ("accuracy", "tempco", "line", "psrr")


def run(which: str):
    header = bench.signoff_file("SIGNOFF_HEADER")
    cells = bench.signoff_file("SIGNOFF_NETLIST")
    setup = bench.Setup(header=header.read_text(), netlist=bench.signoff_netlist(cells),
                        folder=Path(bench.signoff_setting("SIGNOFF_DIR")))

    if which == "accuracy":
        return bench.accuracy(setup)
    if which == "tempco":
        return bench.tempco(setup, bench.signoff_number("SIGNOFF_VDD"))
    if which == "line":
        return bench.line(setup, bench.signoff_number("SIGNOFF_TEMP"))
    return bench.psrr(setup, bench.signoff_number("SIGNOFF_TEMP"),
                      bench.signoff_number("SIGNOFF_VDD"))


def main(argv) -> int:
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: trimmed.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        outcome = run(argv[1])
    except (bench.BenchError, spice.SpiceError, ValueError) as error:
        print(f"trimmed {argv[1]}: {error}", file=sys.stderr)
        return 1

    result = outcome.trim.result
    print(f"trimmed at code {result.code} from VREF {outcome.trim.untrimmed.vref_v:.5f} V "
          f"at code {outcome.trim.untrimmed.code}, predicted {result.predicted_v:.5f} V")
    if not result.in_range:
        print("note: 1.2 V lies outside the trim range of this part, so the code is clamped "
              "at an end and the part is a trim failure")
    for name, value in outcome.figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
