#!/usr/bin/env python3
"""Plot doc/supply_event.png: VREF through 1 V supply steps in 1 us at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import kit, records, spice  # noqa: E402

# the 1 V step from 3.5 V of the supply_events bench
LOW = 3.5


def main() -> int:
    folder = ROOT / "build" / "plots" / "supply_event"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    deck = records.bench_deck(ROOT / "benches" / "supply_events.sp", kit.header("tt", vdd=LOW))
    deck = deck.replace("save v(vref) v(range_low) v(range_high)",
                        "save v(vref) v(range_low) v(range_high) v(vdd_pin) v(xdut.vtap)")
    deck = deck.replace(".endc", "set wr_singlescale\nwrdata event.txt v(vdd_pin) v(vref) "
                        "v(xdut.vtap)\n.endc")
    spice.run(deck, folder, "event")
    time, vdd, vref, _ = spice.read_table(folder / "event.txt", 4)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2]})
    before = records.window_mean(time, vref, 140e-6, 150e-6, "VREF before the step")
    shown = [index for index, t in enumerate(time) if 130e-6 <= t <= 330e-6]
    microseconds = [time[index] * 1e6 for index in shown]
    top.plot(microseconds, [vdd[index] for index in shown], color="tab:gray")
    top.set_ylabel("VDD (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(microseconds, [1e3 * (vref[index] - before) for index in shown],
                color="tab:blue")
    for limit in (-0.02 * before, 0.02 * before):
        bottom.axhline(1e3 * limit, color="tab:red", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("VREF change (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    top.set_title("VREF through 1 V supply steps in 1 us, 2% limits dashed\n"
                  "schematic, tt, 27 C, code 41, scripts/plot_supply_event.py", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "supply_event.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
