#!/usr/bin/env python3
"""Write doc/hold_margin.txt: 200 fixed-seed mismatch samples of the output hold at fs_cold
5.5 V and at ss -40 C 2.5 V, from benches/hold_margin.sp run by signoff sim. A first
argument runs fewer samples a point."""

import resource
import re
import subprocess
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import records, spice  # noqa: E402

OUTPUT = ROOT / "doc" / "hold_margin.txt"
FOLDER = ROOT / "build" / "hold_margin"
SAMPLES = 200
MARGIN = 3.0
TRIP_LOW, TRIP_HIGH = 1.8, 2.4

# configuration, corner and what the corner stands for
POINTS = (
    ("signoff/ostrimref_skew.toml", "fs_cold", "fs, -40 C, 5.5 V, res and cap low"),
    ("signoff/ostrimref.toml", "slow_cold", "ss, -40 C, 2.5 V, res and cap high"),
)
NAMES = ("released", "asserted", "released_again", "trip_fall_v", "trip_rise_v",
         "units_na", "keeper_na", "margin")
FIGURES = (("trip_fall_v", "V", 3), ("trip_rise_v", "V", 3), ("hysteresis_v", "V", 3),
           ("units_na", "nA", 0), ("keeper_na", "nA", 1), ("margin", "", 2))
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.MULTILINE | re.IGNORECASE)


def simulate(config: str, corner: str, samples: int) -> Path:
    out = FOLDER / corner
    subprocess.run(["signoff", "sim", "-j", str(records.WORKERS), "--out", str(out), config,
                    "hold_margin", "--corner", corner, "--samples", str(samples), "--schematic"],
                   cwd=ROOT, check=False, capture_output=True, text=True)
    return out


def sample(folder: Path):
    """Seed and values of one sample's run, or the seed and why it gave none."""
    deck = folder / "run.sp"
    found = SEED.search(deck.read_text()) if deck.is_file() else None
    seed = int(found[1]) if found else folder.name
    log = folder / "run.log"
    if not log.is_file():
        return seed, "no log"
    try:
        values = spice.read_values(log.read_text(errors="replace"), NAMES)
    except spice.SpiceError as error:
        return seed, str(error)
    values["hysteresis_v"] = values["trip_rise_v"] - values["trip_fall_v"]
    return seed, values


def judge(values: dict) -> list:
    reasons = []
    if values["released"] < 0.5:
        reasons.append("did not let go after the ramp")
    if values["asserted"] < 0.5:
        reasons.append("did not assert in the dip")
    if values["released_again"] < 0.5:
        reasons.append("did not let go after the dip")
    if values["margin"] < MARGIN:
        reasons.append(f"margin {values['margin']:.2f}")
    for name in ("trip_fall_v", "trip_rise_v"):
        if not TRIP_LOW <= values[name] <= TRIP_HIGH:
            reasons.append(f"{name} {values[name]:.3f} V")
    if values["hysteresis_v"] <= 0:
        reasons.append("no hysteresis")
    return reasons


def point(out: Path, corner: str, about: str, samples: int):
    folders = sorted((out / "spec" / "hold_margin").glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    good, misses = {}, []
    for folder in folders:
        seed, result = sample(folder)
        if isinstance(result, str):
            misses.append(f"{corner} seed {seed}: the run gave no figures, {result}")
            continue
        good[seed] = result
        reasons = judge(result)
        if reasons:
            misses.append(f"{corner} seed {seed}: " + ", ".join(reasons))
    if len(folders) < samples:
        misses.append(f"{corner}: {len(folders)} of {samples} samples ran")

    lines = [f"{corner} ({about}), {len(good)} samples", ""]
    lines.append(f"{'figure':14} {'unit':>4} {'mean':>9} {'sigma':>9} {'lowest':>9} {'seed':>5} "
                 f"{'highest':>9} {'seed':>5}")
    if len(good) >= 2:
        for name, unit, digits in FIGURES:
            figures = records.spread({seed: values[name] for seed, values in good.items()}, name)
            number = f"9.{digits}f"
            lines.append(f"{name:14} {unit:>4} {figures.mean:{number}} {figures.sigma:{number}} "
                         f"{figures.lowest[1]:{number}} {figures.lowest[0]:>5} "
                         f"{figures.highest[1]:{number}} {figures.highest[0]:>5}")
    else:
        misses.append(f"{corner}: fewer than two samples gave figures, so no spread")
    return lines, misses


def main() -> int:
    samples = int(sys.argv[1]) if len(sys.argv) > 1 else SAMPLES
    started = clock.monotonic()
    revision = records.netlist_revision()
    outs = [(simulate(config, corner, samples), corner, about) for config, corner, about in POINTS]
    elapsed = clock.monotonic() - started
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime

    tables, misses = [], []
    for out, corner, about in outs:
        lines, missed = point(out, corner, about, samples)
        tables += lines + [""]
        misses += missed

    text = [
        f"Written by scripts/hold_margin.py (make hold-margin) from signoff sim runs of "
        f"benches/hold_margin.sp on the schematic, {revision}.",
        "",
        f"{samples} samples with the kit's mismatch on, seeds 1 to {samples}, at each point. "
        "Each sample ramps VDD to the corner's supply in 10 us at a 10 ns step, must let go "
        "of the hold and must hold VREF in the trim range from 140 to 150 us. A second run "
        "at a 100 ns step takes VDD down from 2.5 V to 1.9 V and back at 2.5 mV/us. The trip "
        "points are the supplies at which the release gate crosses half of VDD on that "
        "sweep, so they include the lockout's delay. The hold must assert in the dip and "
        "let go again. At the end bench switches hold hn at 1 V and the release gate at 0 V, and "
        "margin is the current of the four bias units over the keeper's, at the corner's "
        "supply.",
        *(["", f"This run holds {samples} samples a point, fewer than the {SAMPLES} of the "
              "full record, to fit the time it was given."] if samples < SAMPLES else []),
        "",
        f"A sample misses when it fails any of these, when a trip point leaves {TRIP_LOW} to "
        f"{TRIP_HIGH} V, or when its margin is below {MARGIN:g}.",
        "",
        "Results",
        "-------",
        "",
        *tables,
        "Misses",
        "------",
        "",
        *([f"- {miss}" for miss in misses] if misses else ["None."]),
        "",
        f"{len(misses)} misses in {samples * len(POINTS)} samples, {elapsed / 60:.1f} min on "
        f"{records.WORKERS} ngspice processes, {cpu / 60:.0f} min of CPU time.",
    ]
    OUTPUT.write_text("\n".join(text) + "\n")
    print(f"hold-margin: {len(misses)} misses, {elapsed / 60:.1f} min, written to "
          f"{OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
