#!/usr/bin/env python3
"""Plot doc/startup.png: VREF and VCORE through 10 us supply ramps to 2.5, 3.6 and 5.5 V at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import kit, ladder, spice  # noqa: E402

SUPPLIES = (2.5, 3.6, 5.5)

DECK = """* ostrimref start-up from a 10 us ramp to {vdd} V
{header}
{netlist}
vsupply vsup 0 pwl(0 0 10u {vdd})
rsupply vsup vdd_pin 1
{trims}
xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref
cload vref 0 10p
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
save v(vref) v(vdd_pin) v(xdut.vcore)
tran 10n 120u 0 10n
set wr_singlescale
wrdata startup.txt v(vdd_pin) v(xdut.vcore) v(vref)
.endc
.end
"""


def trim_lines(code: int) -> str:
    lines = []
    for bit in range(ladder.CODE_BITS):
        level = (code >> bit) & 1
        lines.append(f"etrim{bit} trim{bit}_drive 0 vsup 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_drive t{bit} 1k")
    return "\n".join(lines)


def main() -> int:
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for vdd, colour in zip(SUPPLIES, ("tab:blue", "tab:orange", "tab:green")):
        folder = ROOT / "build" / "plots" / f"startup_{vdd:g}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(kit.SPICEINIT)
        deck = DECK.format(vdd=vdd, header=kit.header("tt", vdd=vdd), netlist=kit.netlist(),
                           trims=trim_lines(ladder.NOMINAL_CODE))
        spice.run(deck, folder, "startup")
        time, _, vcore, vref = spice.read_table(folder / "startup.txt", 4)
        microseconds = [t * 1e6 for t in time]
        axis.plot(microseconds, vref, color=colour, label=f"VREF, ramp to {vdd:g} V")
        axis.plot(microseconds, vcore, color=colour, linestyle=":", label=f"VCORE, {vdd:g} V")

    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_ylim(0, 1.6)
    axis.set_title(f"Start-up from 10 us supply ramps, code {ladder.NOMINAL_CODE}\n"
                   "schematic, tt, 27 C, 10 ns step, scripts/plot_startup.py", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
