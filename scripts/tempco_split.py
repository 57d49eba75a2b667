#!/usr/bin/env python3
"""Write doc/tempco_split.txt: VREF against temperature at code 41 with the MOS and resistor
corners taken apart, from operating points of the schematic."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import bench, kit, ladder, measure, records, spice  # noqa: E402

OUTPUT = ROOT / "doc" / "tempco_split.txt"
FOLDER = ROOT / "build" / "tempco_split"
TEMPERATURES = tuple(range(-40, 126, 5))

# MOS process, passive corner, supply
CONDITIONS = (
    ("tt", "typ", 3.6), ("tt", "typ", 5.5),
    ("ff", "low", 3.6), ("ff", "low", 5.5),
    ("ff", "typ", 3.6), ("tt", "low", 3.6),
)

DECK = """* ostrimref VREF at {temp} C, {process} with {passives} passives, {vdd} V
{header}
{netlist}
.param code={code}
vsupply vsup 0 {vdd}
rsupply vsup vdd_pin 1
.include {benches}/trim_pins.spice
xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref
.include {benches}/load.spice
.control
{operating_point}
op
let vref_v = v(vref)
let vcore_v = v(xdut.vcore)
let drop_v = v(xdut.a) - v(xdut.b)
print vref_v vcore_v drop_v
.endc
.end
"""


def point(condition, temp):
    process, passives, vdd = condition
    folder = FOLDER / f"{process}_{passives}_{vdd:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    deck = DECK.format(temp=temp, process=process, passives=passives, vdd=vdd,
                       header=kit.condition_header(process, passives, passives, temp=temp, vdd=vdd),
                       netlist=kit.netlist(), code=ladder.NOMINAL_CODE, benches=ROOT / "benches",
                       operating_point=bench.OPERATING_POINT)
    log = spice.run(deck, folder, f"t{temp:g}".replace("-", "m"))
    return spice.read_values(log, ("vref_v", "vcore_v", "drop_v"))


def run(job):
    return point(*job)


def main() -> int:
    jobs = [(condition, temp) for condition in CONDITIONS for temp in TEMPERATURES]
    results = dict(zip(jobs, records.run_parallel(run, jobs)))
    lines = [
        f"Written by scripts/tempco_split.py from operating points of the schematic at code "
        f"{ladder.NOMINAL_CODE}, untrimmed, {records.netlist_revision()}.",
        "",
        "The box tempco is taken over -40 to 125 C in steps of 5 C. ID*R is the drop across "
        "the core's R, which sets ID.",
        "",
        f"{'MOS':4} {'passives':8} {'VDD':>4} {'VREF -40':>9} {'VREF 25':>9} {'VREF 125':>9} "
        f"{'tempco ppm/C':>12} {'ID*R -40':>9} {'ID*R 125':>9}",
    ]
    for condition in CONDITIONS:
        process, passives, vdd = condition
        vref = [results[(condition, temp)]["vref_v"] for temp in TEMPERATURES]
        drop = [results[(condition, temp)]["drop_v"] for temp in TEMPERATURES]
        middle = TEMPERATURES.index(25)
        lines.append(f"{process:4} {passives:8} {vdd:4g} {vref[0]:9.5f} {vref[middle]:9.5f} "
                     f"{vref[-1]:9.5f} {measure.box_tempco_ppm(TEMPERATURES, vref):12.1f} "
                     f"{drop[0] * 1e3:9.2f} {drop[-1] * 1e3:9.2f}")
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"tempco split written to {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
