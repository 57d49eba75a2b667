#!/usr/bin/env python3
"""Measure the ladder's unit resistance, switch on-resistance and switch leakage.

UNIT_OHM and RON_OHM of ostrimref/ladder.py come from the ladder alone at tt, 27 C, with
the trim pins at 3.6 V, VREF held at 1.2 V and code 63, where Ron weighs most. The worst
on-resistance is taken at slow_cold with the pins at 2.5 V, each switch closed alone and all
together. The leakage is that of each open switch at fast_hot, at the drain and source
voltages of code 0.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import kit, ladder, records, spice  # noqa: E402

LADDER = """* ostrimref ladder alone, code {code}
{header}
.include {root}/spice/ostrimref_ladder.spice
vref vref 0 1.2
{trims}
xladder vref fb 0 t0 t1 t2 t3 t4 t5 ostrimref_ladder
.control
op
print -i(vref)
print v(fb) {taps}
.endc
.end
"""

SWITCH = """* ostrimref trim switch {bit} alone, open
{header}
vdrain drain 0 {drain}
vsource source 0 {source}
xsw drain 0 source 0 {cell} w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
op
print -i(vdrain)
.endc
.end
"""

TAPS = [f"xladder.tap{bit}" for bit in range(ladder.CODE_BITS)]


def printed(log: str, names):
    values = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            values[words[0].strip()] = float(words[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError(f"no value printed for {', '.join(missing)}")
    return values


def prepare(name: str) -> Path:
    folder = ROOT / "build" / "ladder_ron" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    return folder


def ladder_point(corner: str, temp, trim_v: float, code: int):
    """Current, unit resistance and tap voltages of the ladder at this code."""
    trims = "\n".join(f"vtrim{bit} t{bit} 0 {trim_v if (code >> bit) & 1 else 0}"
                      for bit in range(ladder.CODE_BITS))
    # The header's supply is the trim pins' level. With every pin low (trim_v = 0) no pin
    # uses it, and the corner's own supply stands in, since the header takes only a positive one.
    supply = trim_v if trim_v > 0 else None
    deck = LADDER.format(code=code, header=kit.header(corner, temp=temp, vdd=supply), root=ROOT,
                         trims=trims, taps=" ".join(f"v({tap})" for tap in TAPS))
    names = ["-i(vref)", "v(fb)"] + [f"v({tap})" for tap in TAPS]
    values = printed(spice.run(deck, prepare(f"{corner}_code{code}"), "ladder"), names)
    current = values["-i(vref)"]
    unit_ohm = (1.2 - values["v(fb)"]) / current / ladder.TOP_UNITS
    nodes = [values[f"v({tap})"] for tap in TAPS] + [0.0]
    return current, unit_ohm, nodes


def on_resistances(corner: str, temp, trim_v: float, code: int):
    """Unit resistance and the on-resistance of every closed switch at this code."""
    current, unit_ohm, nodes = ladder_point(corner, temp, trim_v, code)
    closed = {}
    for bit, units in enumerate(ladder.SEGMENT_UNITS):
        if (code >> bit) & 1:
            drop = nodes[bit] - nodes[bit + 1]
            closed[bit] = drop / (current - drop / (units * unit_ohm))
    return unit_ohm, closed


def leakages(corner: str):
    """Drain current of each open switch at the voltages that code 0 puts across it."""
    _, _, nodes = ladder_point(corner, None, 0.0, 0)
    width = ladder.SWITCH_WIDTH_UM
    area = ladder.DIFFUSION_UM * width
    perimeter = 2 * (width + ladder.DIFFUSION_UM)
    leaks = []
    for bit in range(ladder.CODE_BITS):
        deck = SWITCH.format(bit=bit, header=kit.header(corner), drain=nodes[bit],
                             source=nodes[bit + 1], cell=ladder.SWITCH_CELL, width=width,
                             length=ladder.SWITCH_LENGTH_UM, area=f"{area:.4g}",
                             perimeter=f"{perimeter:.4g}")
        log = spice.run(deck, prepare(f"{corner}_switch{bit}"), "switch")
        leaks.append(printed(log, ["-i(vdrain)"])["-i(vdrain)"])
    return leaks


def main() -> int:
    print("Written by scripts/ladder_ron.py (make ladder-switches) from runs of the ladder's "
          f"schematic, {records.netlist_revision()}.\n")
    unit_ohm, closed = on_resistances("tt", 27, 3.6, ladder.CODE_MAX)
    print(f"UNIT_OHM = {unit_ohm:.1f}")
    print(f"RON_OHM = {sum(closed.values()) / len(closed):.1f}")
    print("tt, on-resistance by bit at code 63 (ohm): "
          + " ".join(f"{r:.1f}" for r in closed.values()))
    _, closed = on_resistances("tt", 27, 3.6, 1)
    print(f"tt, on-resistance of bit 0 at code 1 (ohm): {closed[0]:.1f}")

    worst = []
    for code in [1 << bit for bit in range(ladder.CODE_BITS)] + [ladder.CODE_MAX]:
        _, closed = on_resistances("slow_cold", None, 2.5, code)
        worst += closed.values()
    rbot = ladder.FIXED_UNITS * unit_ohm
    print(f"slow_cold, worst on-resistance (ohm): {max(worst):.1f}, "
          f"{max(worst) / rbot * 100:.3f}% of the fixed Rbot at the tt unit")

    leaks = leakages("fast_hot")
    print("fast_hot, open-switch leakage by bit at code 0 (nA): "
          + " ".join(f"{leak * 1e9:.2f}" for leak in leaks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
