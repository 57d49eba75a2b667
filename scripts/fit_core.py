#!/usr/bin/env python3
"""Least-squares fit of the core's VGS2(T) and ID(T), which sets R1/R and the tap ratio."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import core, kit, ladder, records, spice  # noqa: E402
from ostrimref.fit import best_ratio, box_ppm, fit  # noqa: E402

TEMPS = np.arange(-40.0, 125.0 + 0.1, 5.0)

# trim_spare wants 1.2 V at least 1% inside the trim range of every part
SPARE = 0.01


def window_centre() -> float:
    """Untrimmed VREF at the nominal code that leaves equal spare, as a ratio, at both ends.

    The trim range scales with the part, and G - 1 goes as 1/Rbot, so the window is not
    symmetric about 1.2 V.
    """
    nominal = ladder.gain(ladder.NOMINAL_CODE)
    lowest = ladder.TARGET_VREF * (1 + SPARE) * nominal / ladder.gain(ladder.CODE_MAX)
    highest = ladder.TARGET_VREF * (1 - SPARE) * nominal / ladder.gain(0)
    return float(np.sqrt(lowest * highest))

DECK = """* ostrimref core alone over temperature
{header}
.include {root}/spice/ostrimref_core.spice
.include {root}/spice/ostrimref_startup.spice

vsupply vsup 0 {{vdd}}
rsupply vsup vdd_pin 1
xcore vdd_pin 0 vcore vtap pgate ibias a b ostrimref_core
xstartup vdd_pin 0 pgate vcore a b ostrimref_startup

* the amplifier's bias diode as the load of ibias
xbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* one resistor unit at 0.1 V, for ID from ID*R
vunit unit_top 0 0.1
xunit unit_top 0 0 {unit_cell} l={unit_length}

.control
save v(vcore) v(vtap) v(a) v(b) i(vunit)
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata core_temp.txt v(vcore) v(vtap) v(a) v(b) i(vunit)
.endc
.end
"""


def simulate(corner: str, folder: Path):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    deck = DECK.format(header=kit.header(corner, temp=27, vdd=3.6), root=ROOT,
                       unit_cell=core.UNIT_CELL, unit_length=core.UNIT_LENGTH_UM)
    spice.run(deck, folder, "core_temp")
    temp, vcore, vtap, gate, drain, unit_current = spice.read_table(folder / "core_temp.txt", 6)
    temp = np.array(temp)
    if temp.size != TEMPS.size or np.max(np.abs(temp - TEMPS)) > 1e-6:
        raise spice.SpiceError("the temperature sweep did not run from -40 to 125 C in 5 C steps")
    vr = np.array(gate) - np.array(drain)
    if np.min(vr) < 0.03:
        raise spice.SpiceError(f"ID*R falls to {np.min(vr):.4f} V, so the core has not started")
    unit_ohm = 0.1 / -np.array(unit_current)
    if np.min(unit_ohm) <= 0:
        raise spice.SpiceError("the resistor unit drew no current")
    return temp, np.array(vcore), np.array(vtap), np.array(gate), vr, unit_ohm


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/fit")
    args = parser.parse_args()

    temp, vcore, vtap, vgs, vr, unit_ohm = simulate(args.corner, ROOT / args.folder / args.corner)
    current = vr / (core.R_UNITS * unit_ohm)

    (vgs_a, vgs_b, vgs_c), vgs_rms = fit(temp, vgs)
    (vr_a, vr_b, vr_c), vr_rms = fit(temp, vr)
    (id_a, id_b, id_c), id_rms = fit(temp, current * 1e6)
    ratio = best_ratio(temp, vgs, vr)
    ratio_units = core.R1_UNITS / core.R_UNITS
    flat = vgs + ratio * vr
    built = vgs + ratio_units * vr

    # 27 C falls between two points of the 5 C grid
    def at_27(values):
        return float(np.interp(27.0, temp, values))


    vcore_27 = at_27(vcore)
    gain = ladder.gain(ladder.NOMINAL_CODE)
    centre = window_centre()
    tap_wanted = centre / (gain * vcore_27)
    total = core.TAP_TOP_UNITS + core.TAP_BOTTOM_UNITS

    def box(values):
        return box_ppm(temp, values)

    lines = [
        f"Written by scripts/fit_core.py (make fit) from one ngspice run of the schematic, "
        f"{records.netlist_revision()}.",
        "",
        f"corner {args.corner}, 3.6 V, core and start-up alone, -40 to 125 C in 5 C steps",
        "",
        "fit of A + B*T + C*T*ln(T), T in kelvin",
        f"  VGS2:  A = {vgs_a:.6f} V  B = {vgs_b:.6e} V/K  C = {vgs_c:.6e} V/K  rms residual {vgs_rms * 1e6:.1f} uV",
        f"  ID*R:  A = {vr_a:.6f} V  B = {vr_b:.6e} V/K  C = {vr_c:.6e} V/K  rms residual {vr_rms * 1e6:.1f} uV",
        f"  ID:    A = {id_a:.5f} uA  B = {id_b:.5e} uA/K  C = {id_c:.5e} uA/K  rms residual {id_rms * 1e3:.2f} nA",
        f"  at 27 C: ID*R = {at_27(vr):.5f} V, ID = {at_27(current) * 1e6:.4f} uA, unit {at_27(unit_ohm) / 1e3:.3f} kohm",
        "",
        f"least-squares R1/R = {ratio:.4f} ({ratio * core.R_UNITS:.2f} units of R1 on {core.R_UNITS} of R)",
        f"  flattest VCORE spread {np.ptp(flat) * 1e3:.2f} mV, box {box(flat):.1f} ppm/C, rms about its mean {np.std(flat) * 1e6:.0f} uV",
        f"built R1/R = {core.R1_UNITS}/{core.R_UNITS} = {ratio_units:.4f}",
        f"  VGS2 + ID*R1 spread {np.ptp(built) * 1e3:.2f} mV, box {box(built):.1f} ppm/C",
        f"  VCORE simulated at 27 C = {vcore_27:.5f} V, spread {np.ptp(vcore) * 1e3:.2f} mV, box {box(vcore):.1f} ppm/C",
        "",
        f"tap: the untrimmed window is centred at VREF {centre:.4f} V at code {ladder.NOMINAL_CODE} (G = {gain:.5f}) needs a = {tap_wanted:.5f}, "
        f"{tap_wanted * total:.1f} of {total} units",
        f"built a = {core.TAP_BOTTOM_UNITS}/{total} = {core.tap_ratio():.5f}, VTAP simulated at 27 C = {at_27(vtap):.5f} V",
    ]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
