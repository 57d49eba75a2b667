#!/usr/bin/env python3
"""Write doc/trim_yield.txt: the production trim on 10,000 model dies."""

import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import kit, ladder, records, spice, trim, trim_yield  # noqa: E402

OUTPUT = ROOT / "doc" / "trim_yield.txt"
FOLDER = ROOT / "build" / "trim_yield"
CROSSINGS = ROOT / "doc" / "crossings.txt"
MISMATCH = ROOT / "doc" / "mismatch.txt"
SWITCHES = ROOT / "doc" / "ladder_switches.txt"
LADDER = ROOT / "spice" / "ostrimref_ladder.spice"
INPUTS = ("ostrimref", "scripts/trim_yield.py", "doc/crossings.txt", "doc/mismatch.txt",
          "doc/ladder_switches.txt", "spice/ostrimref_ladder.spice")

DIES = 10_000
SEED = 1
UNIT_SEEDS = tuple(range(1, 21))

# Assumed tester accuracy, not a measured figure: each reading is off by up to 0.5 mV.
METER_V = 0.5e-3

LISTED_MISSES = 20


def unit_run(seed: int):
    """Unit resistances of one mismatch sample of the ladder, or the error as text."""
    folder = FOLDER / f"units_seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    try:
        units = trim_yield.ladder_units(LADDER)
        header = kit.header("tt", temp=trim.TRIM_TEMP_C, vdd=trim.TRIM_VDD_V, mismatch=True,
                            seed=seed)
        log = spice.run(trim_yield.unit_deck(header, LADDER, units), folder, "units")
        names = ["string_current"] + [f"drop{index}" for index in range(len(units))]
        return trim_yield.unit_values(spice.read_values(log, names), len(units))
    except (spice.SpiceError, trim_yield.YieldError, RuntimeError, ValueError) as error:
        return f"seed {seed}: {error}"


def revision() -> str:
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise trim_yield.YieldError(f"git {' '.join(arguments)} failed: "
                                        f"{done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", *INPUTS)
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def percent(value: float, digits: int = 3) -> str:
    return f"{value * 100:+.{digits}f}%"


def main() -> int:
    started = clock.monotonic()

    # records and the unit mismatch
    try:
        corners = trim_yield.read_crossings(CROSSINGS)
        mismatch = trim_yield.read_mismatch(MISMATCH)
        switches = trim_yield.read_switches(SWITCHES)
        sources = {path: trim_yield.provenance(path) for path in (CROSSINGS, MISMATCH, SWITCHES)}
        commit = revision()
    except trim_yield.YieldError as error:
        print(f"trim yield: {error}", file=sys.stderr)
        return 1
    runs = records.run_parallel(unit_run, UNIT_SEEDS)
    failed = [run for run in runs if isinstance(run, str)]
    if failed:
        print("trim yield: the ladder's mismatch runs failed: " + "; ".join(failed),
              file=sys.stderr)
        return 1
    unit_sigma = trim_yield.pooled_sigma(runs)
    unit_count = sum(len(run) for run in runs)

    # dies, split evenly over the corners
    rng = np.random.default_rng(SEED)
    ron = (switches.ron_tt_ohm, switches.ron_slow_cold_ohm)
    outcomes, places, gains = [], [], []
    for index in range(DIES):
        corner = corners[index % len(corners)]
        vtap = corner.vtap * (1 + mismatch.sigma * rng.standard_normal())
        die = trim_yield.draw_die(rng, vtap, unit_sigma, ron)
        first, second = rng.uniform(-METER_V, METER_V, 2)
        outcomes.append(trim_yield.trim_die(die, first, second))
        places.append(corner)
        gains.append(trim_yield.die_gain(die, ladder.NOMINAL_CODE))
    summary = trim_yield.summarize(outcomes)
    gain_sigma = float(np.std(np.array(gains) / ladder.gain(ladder.NOMINAL_CODE), ddof=1))
    elapsed = clock.monotonic() - started

    # the record's codes 0 and 63 against the law's scaling of its untrimmed VREF
    scaling = max(abs(vref / (corner.untrimmed_v * ladder.gain(code)
                              / ladder.gain(ladder.NOMINAL_CODE)) - 1)
                  for corner in corners
                  for code, vref in ((0, corner.code0_v), (ladder.CODE_MAX, corner.code63_v)))

    table = []
    for corner in corners:
        mine = [outcome for outcome, place in zip(outcomes, places) if place is corner]
        worst = mine[trim_yield.worst(mine)]
        model_code = trim.pick_code(corner.untrimmed_v, ladder.NOMINAL_CODE).code
        table.append(f"{corner.name:12} {corner.process:7} {corner.res:5} "
                     f"{corner.untrimmed_v:9.4f} {corner.vtap:7.4f} {'-' if corner.code is None else corner.code:>6} "
                     f"{model_code:>6} {len(mine):>5} {sum(not o.passed for o in mine):>5} "
                     f"{worst.error * 100:+8.3f}")

    worst = outcomes[summary.worst_index]
    misses = [f"die {index} ({places[index].name}): {outcome.cause}, code {outcome.code}, "
              f"VREF {outcome.vref_v:.5f} V ({percent(outcome.error)})"
              for index, outcome in enumerate(outcomes) if not outcome.passed]
    causes = ", ".join(f"{cause} {count}" for cause, count in summary.causes.items())
    limit = trim.ACCURACY * 100

    text = [
        f"Written by scripts/trim_yield.py (make trim-yield) from the model at {commit}. "
        "Its spreads come from these records:",
        "",
        *[f"- {path.relative_to(ROOT)}: {line}" for path, line in sources.items()],
        f"- the unit mismatch: ngspice operating points of {LADDER.relative_to(ROOT)} alone at "
        f"tt, 27 C, code 0, with the kit's mismatch on, seeds {UNIT_SEEDS[0]} to "
        f"{UNIT_SEEDS[-1]} ({unit_count} units)",
        "",
        "At 27 C and 3.6 V the model reduces to VREF = G_die(code) * VTAP_die. Each die takes "
        "one process and passive corner of the crossing record in turn, so every corner holds "
        f"{DIES // len(corners)} or {DIES // len(corners) + 1} dies. Its VTAP is the corner's "
        f"untrimmed VREF divided by the law's G({ladder.NOMINAL_CODE}), times 1 + "
        f"{mismatch.sigma * 100:.3f}% * N(0, 1), the relative sigma of the {mismatch.samples} "
        "mismatch samples. Its ladder draws every unit with a relative sigma of "
        f"{unit_sigma * 100:.3f}% and every switch uniformly from {ron[0]:g} to {ron[1]:g} ohm "
        f"(the tt figure and the slow_cold worst, over the tt unit of {ladder.UNIT_OHM:g} ohm). "
        f"Each die is read at code {ladder.NOMINAL_CODE}, trim.pick_code picks the code with the "
        "nominal law, and the die's own ladder gives its trimmed VREF. Both readings carry a "
        f"meter error drawn uniformly within +/-{METER_V * 1e3:g} mV. Seed {SEED}.",
        "",
        "Results",
        "-------",
        "",
        f"{'corner':12} {'process':7} {'res':5} {'untrimmed':>9} {'VTAP':>7} {'code':>6} "
        f"{'model':>6} {'dies':>5} {'fails':>5} {'worst %':>8}",
        *table,
        "",
        "VREF untrimmed at code 41 and the code picked from it as the crossing record gives "
        "them, VTAP and the pick of the model from the same VREF, and the worst trimmed error "
        "of the corner's dies.",
        "",
        f"Yield within +/-{limit:g}% of {ladder.TARGET_VREF:g} V: {summary.passed} of "
        f"{summary.dies} dies ({summary.yield_fraction * 100:.2f}%).",
        f"Worst trimmed error: {percent(summary.worst_error)} (die {summary.worst_index}, "
        f"{places[summary.worst_index].name}, code {worst.code}).",
        f"Out of range (clamped at code 0 or {ladder.CODE_MAX}): "
        f"{summary.causes['out of range']} dies.",
        f"Failures by cause: {causes}.",
        f"Largest error of the law, the trimmed VREF against its prediction from an exact "
        f"reading: {percent(summary.law_worst, 4)}.",
        f"Spread of G({ladder.NOMINAL_CODE}) from the ladder's own mismatch: "
        f"{gain_sigma * 100:.4f}% (one sigma).",
        f"The production check on the second reading passes {summary.escapes} failing dies "
        f"and fails {summary.overkill} good ones.",
        f"The crossing record's VREF at codes 0 and {ladder.CODE_MAX} differs from the law's "
        f"scaling of its untrimmed VREF by {scaling * 100:.3f}% at most.",
        "",
        "Misses",
        "------",
        "",
        *([f"- {miss}" for miss in misses[:LISTED_MISSES]] if misses else ["None."]),
        *([f"- and {len(misses) - LISTED_MISSES} more"] if len(misses) > LISTED_MISSES else []),
        "",
        f"{len(misses)} misses in {summary.dies} dies, {elapsed:.0f} s.",
    ]
    OUTPUT.write_text("\n".join(text) + "\n")
    print(f"trim yield: {summary.passed} of {summary.dies} dies within +/-{limit:g}%, worst "
          f"{percent(summary.worst_error)}, written to {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
