#!/usr/bin/env python3
"""Print the operating point of the whole macro at code 41 at each corner, and at 27 C and
3.6 V at each corner's process: VCORE, VTAP, ID, VREF and the supply current. Then the
substrate current of every MOS with more than 2 V across it at 5.5 V, at 27 C and -40 C.
Every operating point is taken at the end of the power-up that bench.OPERATING_POINT runs."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import bench, core, kit, ladder, records, spice  # noqa: E402

DECK = """* ostrimref operating point at code {code}
{header}
{netlist}
vsupply vsup 0 {{vdd}}
rsupply vsup vdd_pin 1
{trims}
xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref
cload vref 0 10p
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* one core resistor unit at 0.1 V, for ID from the drop across R
vunit unit_top 0 0.1
xunit unit_top 0 0 {unit_cell} l={unit_length}

.control
{operating_point}
op
let vcore_v = v(xdut.vcore)
let vtap_v = v(xdut.vtap)
let vref_v = v(vref)
let id_ua = (v(xdut.a) - v(xdut.b)) / ({r_units} * 0.1 / (-i(vunit))) * 1e6
let idd_ua = -i(vsupply) * 1e6
print vcore_v vtap_v vref_v id_ua idd_ua
.endc
.end
"""

NAMES = ("vcore_v", "vtap_v", "vref_v", "id_ua", "idd_ua")

# impact ionization
ISUB_VDD = 5.5
ISUB_TEMPS = (27, -40)
ISUB_VDS = 2.0
ISUB_OFF = 1e-9
MOS = re.compile(r"^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_g5v0d10v5)\b",
                 re.IGNORECASE)
INSTANCE = re.compile(r"^(x\S+)\s+.*\s(ostrimref_\w+)\s*$", re.IGNORECASE)

ISUB_DECK = """* ostrimref substrate currents at code {code}
{header}
{netlist}
vsupply vsup 0 {{vdd}}
rsupply vsup vdd_pin 1
{trims}
xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref
cload vref 0 10p
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
{operating_point}
op
{lets}
{prints}
.endc
.end
"""


def mos_devices() -> list:
    """Path and model of every MOS in the macro, as xdut.BLOCK.DEVICE."""
    blocks = {}
    for line in (ROOT / "spice" / "ostrimref.spice").read_text().splitlines():
        match = INSTANCE.match(line.strip())
        if match:
            blocks[match[1].lower()] = match[2].lower()
    if len(blocks) != len(kit.LEAVES):
        raise RuntimeError(f"the top cell holds {len(blocks)} blocks, expected {len(kit.LEAVES)}")
    devices = []
    for instance, cell in blocks.items():
        path = ROOT / "spice" / f"{cell}.spice"
        found = [MOS.match(line.strip()) for line in path.read_text().splitlines()]
        devices += [(f"xdut.{instance}.{match[1].lower()}", match[2].lower())
                    for match in found if match]
    if not devices:
        raise RuntimeError("no MOS devices found in the leaves")
    return devices


def substrate_table(code: int, trims: list) -> None:
    devices = mos_devices()
    lets, prints, names = [], [], []
    for index, (path, model) in enumerate(devices):
        instance = f"@m.{path}.m{model}"
        for quantity in ("vds", "id", "isub"):
            lets.append(f"let d{index}_{quantity} = {instance}[{quantity}]")
            names.append(f"d{index}_{quantity}")
        prints.append(f"print d{index}_vds d{index}_id d{index}_isub")
    print(f"\nSubstrate current at {ISUB_VDD:g} V, tt, code {code}, every MOS with |VDS| above "
          f"{ISUB_VDS:g} V that is on (ID above {ISUB_OFF * 1e9:g} nA)\n")
    print("temp  device                     VDS (V)   ID (uA)  Isub (nA)  Isub/ID (%)")
    for temp in ISUB_TEMPS:
        folder = ROOT / "build" / "operating_point" / f"isub_{temp}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(kit.SPICEINIT)
        deck = ISUB_DECK.format(code=code, header=kit.header("tt", temp=temp, vdd=ISUB_VDD),
                                netlist=kit.netlist(), trims="\n".join(trims),
                                operating_point=bench.OPERATING_POINT,
                                lets="\n".join(lets), prints="\n".join(prints))
        values = spice.read_values(spice.run(deck, folder, "isub"), names)
        for index, (path, _) in enumerate(devices):
            vds, current, isub = (values[f"d{index}_{quantity}"] for quantity in ("vds", "id", "isub"))
            if abs(vds) <= ISUB_VDS or abs(current) < ISUB_OFF:
                continue
            ratio = 100 * abs(isub / current) if current else float("inf")
            print(f"{temp:4g}  {path[5:]:25} {vds:8.3f} {current * 1e6:9.4f} {isub * 1e9:10.4f} "
                  f"{ratio:12.4f}")


def main() -> int:
    code = ladder.NOMINAL_CODE
    trims = []
    for bit in range(ladder.CODE_BITS):
        level = "{vdd}" if ladder.segment_shorted(code, bit) else "0"
        trims += [f"vtrim{bit} trim{bit}_drive 0 {level}", f"rtrim{bit} trim{bit}_drive t{bit} 1k"]
    print(f"Written by scripts/operating_point.py (make operating-point) from operating points of "
          f"the schematic at code {code}, {records.netlist_revision()}. Each is the end of a "
          f"power-up, {bench.OPERATING_POINT.splitlines()[-1]}, by Gear's method.\n")
    print("corner     temp  vdd   VCORE (V) VTAP (V) VREF (V) ID (uA) IDD (uA)")
    for corner in kit.corners():
        for temp, vdd in ((None, None), (27, 3.6)):
            condition = kit.corners()[corner] if temp is None else {"temp": temp, "vdd": vdd}
            if temp is not None and (kit.corners()[corner]["temp"], kit.corners()[corner]["vdd"]) == (temp, vdd):
                continue
            folder = ROOT / "build" / "operating_point" / f"{corner}_{condition['temp']}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(kit.SPICEINIT)
            deck = DECK.format(code=code, header=kit.header(corner, temp=temp, vdd=vdd),
                               netlist=kit.netlist(), trims="\n".join(trims),
                               operating_point=bench.OPERATING_POINT,
                               unit_cell=core.UNIT_CELL, unit_length=core.UNIT_LENGTH_UM,
                               r_units=core.R_UNITS)
            values = spice.read_values(spice.run(deck, folder, "op"), NAMES)
            print(f"{corner:10} {condition['temp']:5g} {condition['vdd']:4g}  "
                  + "  ".join(f"{values[name]:8.5f}" for name in NAMES))
    substrate_table(code, trims)
    return 0


if __name__ == "__main__":
    sys.exit(main())
