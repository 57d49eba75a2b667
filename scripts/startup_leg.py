#!/usr/bin/env python3
"""Current that the start-up leg draws at rest, the leakage of its kick device into pgate and
the ID*R at which its detector trips, at the corners of the start-up sweep and the supplies
2.5, 3.6 and 5.5 V. The leg runs alone with VCORE, pgate, a and b held where a run of the
core with the leg puts them."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import kit, spice  # noqa: E402
from startup_sweep import CORNERS, corner_header  # noqa: E402

SUPPLIES = (2.5, 3.6, 5.5)

# a lone unit of the core's resistor gives R, and with it ID
UNIT_TEST_V = 12.5e-3
R_UNITS = 8

CORE = """* ostrimref core and start-up, started on a supply ramp
{header}
.include {root}/spice/ostrimref_core.spice
.include {root}/spice/ostrimref_startup.spice
vsupply vdd 0 pwl(0 0 10u {{vdd}})
xcore vdd 0 vcore vtap pgate ibias a b ostrimref_core
xstartup vdd 0 pgate vcore a b ostrimref_startup
xbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vunit unit 0 {unit_v}
xunit unit 0 0 sky130_fd_pr__res_high_po_0p69 l=30
.control
* The DC equations also hold a solution with the kick on and the core at a low current,
* which an operating point can land on, so the core is started as on a supply ramp.
tran 20n 150u 0 20n
let last = length(time) - 1
let vcore_v = v(vcore)[last]
let pgate_v = v(pgate)[last]
let a_v = v(a)[last]
let drop = v(a)[last] - v(b)[last]
let unit_a = -i(vunit)[last]
print vcore_v pgate_v a_v drop unit_a
.endc
.end
"""

LEG = """* ostrimref start-up leg at the core's operating point
{header}
.include {root}/spice/ostrimref_startup.spice
vsupply vdd 0 {{vdd}}
vcore vcore 0 {vcore}
vpgate pgate 0 {pgate}
va a 0 {a}
vdrop a b {drop}
xstartup vdd 0 pgate vcore a b ostrimref_startup
.control
op
let rest_a = -i(vsupply)
let leak_a = -i(vpgate)
print rest_a leak_a v(xstartup.cut) v(xstartup.kg) v(xstartup.run)
* the detector's trip, with a held and ID*R swept from zero to the running value
dc vdrop 0 {drop} 0.25m
meas dc trip_v when v(xstartup.run)={half_vdd} cross=1
.endc
.end
"""


def values(log: str, names):
    found = {}
    for line in log.splitlines():
        left, _, right = line.partition("=")
        if right and left.strip() in names:
            found[left.strip()] = float(right)
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"no value printed for {', '.join(missing)}")
    return found


def measure(corner: str, vdd: float) -> dict:
    folder = ROOT / "build" / "startup_leg" / f"{corner}_{vdd:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    header = corner_header(corner, vdd)
    log = spice.run(CORE.format(header=header, root=ROOT, unit_v=UNIT_TEST_V), folder, "core")
    point = values(log, ["vcore_v", "pgate_v", "a_v", "drop", "unit_a"])
    log = spice.run(LEG.format(header=header, root=ROOT, vcore=point["vcore_v"],
                               pgate=point["pgate_v"], a=point["a_v"], drop=point["drop"],
                               half_vdd=vdd / 2), folder, "leg")
    leg = values(log, ["rest_a", "leak_a", "v(xstartup.cut)", "v(xstartup.kg)",
                       "v(xstartup.run)", "trip_v"])
    resistance = R_UNITS * UNIT_TEST_V / point["unit_a"]
    current = point["drop"] / resistance
    return {"vcore": point["vcore_v"], "id": current, "drop": point["drop"],
            "rest": leg["rest_a"], "leak": leg["leak_a"], "cut": leg["v(xstartup.cut)"],
            "kg": leg["v(xstartup.kg)"], "run": leg["v(xstartup.run)"], "trip": leg["trip_v"]}


def main() -> int:
    print(f"{'corner':10} {'VDD':>4} {'VCORE (V)':>9} {'ID (uA)':>8} {'at rest (nA)':>12} "
          f"{'kick leak (pA)':>14} {'leak/ID':>8} {'ID*R (mV)':>9} {'trip (mV)':>9}")
    for corner in CORNERS:
        for vdd in SUPPLIES:
            point = measure(corner, vdd)
            # the leg must sit in its running state: pull-up cut off, kick gate low, run high
            if point["cut"] < 0.9 * vdd or point["kg"] > 0.1 or point["run"] < 0.9 * vdd:
                raise spice.SpiceError(f"{corner} at {vdd:g} V: the leg is not at rest "
                                       f"(cut {point['cut']:.3f} V, kg {point['kg']:.3f} V, "
                                       f"run {point['run']:.3f} V)")
            print(f"{corner:10} {vdd:4.1f} {point['vcore']:9.4f} {point['id'] * 1e6:8.3f} "
                  f"{point['rest'] * 1e9:12.2f} {point['leak'] * 1e12:14.1f} "
                  f"{100 * point['leak'] / point['id']:7.4f}% {point['drop'] * 1e3:9.1f} "
                  f"{point['trip'] * 1e3:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
