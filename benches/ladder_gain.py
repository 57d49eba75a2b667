#!/usr/bin/env python3
"""Gain of the ladder alone at codes 0 and 63 against the trim law, run by signoff once per corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import bench, kit, ladder, measure, spice  # noqa: E402

CODES = (0, ladder.CODE_MAX)

DECK = """* ostrimref_ladder alone at code {code}
.include {header}
.include {netlist}

* VREF held at its target, trim pins at the supply or at VSS
vout vref 0 {vref}
{trims}
xdut vref fb 0 t0 t1 t2 t3 t4 t5 ostrimref_ladder

.control
op
let gain = v(vref) / v(fb)
print gain
.endc
.end
"""


def deck(header: Path, netlist: Path, code: int, vdd: float) -> str:
    trims = "\n".join(f"vtrim{bit} t{bit} 0 {level * vdd:g}"
                      for bit, level in enumerate(bench.trim_levels(code)))
    return DECK.format(code=code, header=header, netlist=netlist, vref=ladder.TARGET_VREF,
                       trims=trims)


def run() -> dict:
    header = bench.signoff_file("SIGNOFF_HEADER")
    netlist = bench.signoff_file("SIGNOFF_NETLIST")
    vdd = bench.signoff_number("SIGNOFF_VDD")
    folder = Path(bench.signoff_setting("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)

    gains = {}
    for code in CODES:
        log = spice.run(deck(header.resolve(), netlist.resolve(), code, vdd), folder,
                        f"ladder_code{code}")
        gains[code] = spice.read_values(log, ("gain",))["gain"]
    errors = measure.law_errors_pct(gains, ladder.gain)

    figures = {}
    for code in CODES:
        figures[f"gain_code{code}"] = gains[code]
        figures[f"law_code{code}"] = ladder.gain(code)
        figures[f"gain_error_code{code}_pct"] = errors[code]
    figures["gain_error_pct"] = measure.worst_signed(errors.values())
    return figures


def main() -> int:
    try:
        figures = run()
    except (bench.BenchError, spice.SpiceError, ValueError) as error:
        print(f"ladder_gain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
