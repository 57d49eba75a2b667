#!/usr/bin/env python3
"""Write doc/mismatch.txt: 200 fixed-seed mismatch samples of the untrimmed VREF, the trim
range and its spare at tt, 27 C and 3.6 V."""

import sys
import time as clock
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import kit, ladder, records, spice  # noqa: E402

OUTPUT = ROOT / "doc" / "mismatch.txt"
FOLDER = ROOT / "build" / "mismatch"
BENCH = ROOT / "benches" / "trimrange.sp"
SEEDS = tuple(range(1, 201))
NAMES = ("vref_untrimmed_v", "vref_code0_v", "vref_code63_v", "spare_pct")


def run(seed: int):
    folder = FOLDER / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    try:
        deck = records.bench_deck(BENCH, kit.header("tt", temp=27, vdd=3.6, mismatch=True,
                                                    seed=seed))
        return spice.read_values(spice.run(deck, folder, "trimrange"), NAMES)
    except (spice.SpiceError, records.RecordError, ValueError) as error:
        return str(error)


def spare_limit() -> float:
    for row in tomllib.loads(kit.LIMITS.read_text())["spec"]:
        if row["name"] == "trim_spare":
            return row["min"]
    raise records.RecordError(f"{kit.LIMITS} holds no trim_spare row")


def main() -> int:
    started = clock.monotonic()
    limit = spare_limit()
    revision = records.netlist_revision()
    results = dict(zip(SEEDS, records.run_parallel(run, SEEDS)))
    elapsed = clock.monotonic() - started

    misses = [f"seed {seed}: the run failed, {result}" for seed, result in results.items()
              if isinstance(result, str)]
    good = {seed: result for seed, result in results.items() if not isinstance(result, str)}
    table = []
    if len(good) >= 2:
        for name, scale, unit in (("vref_untrimmed_v", 1, "V"), ("vref_code0_v", 1, "V"),
                                  ("vref_code63_v", 1, "V"), ("spare_pct", 1, "%")):
            figures = records.spread({seed: values[name] for seed, values in good.items()}, name)
            table.append(f"{name:18} {unit:>4} {figures.mean:9.5f} {figures.sigma:9.5f} "
                         f"{figures.lowest[1]:9.5f} {figures.lowest[0]:>5} "
                         f"{figures.highest[1]:9.5f} {figures.highest[0]:>5}")
        spares = {seed: values["spare_pct"] for seed, values in good.items()}
        below = records.count_below(spares, limit)
        if below:
            worst = records.worst(spares)
            misses.append(f"{below} of {len(spares)} samples keep less than {limit:g}% spare, "
                          f"the worst {worst[1]:.2f}% (seed {worst[0]})")
        untrimmed = records.spread({seed: values["vref_untrimmed_v"]
                                    for seed, values in good.items()})
        sigma_pct = 100 * untrimmed.sigma / untrimmed.mean
    else:
        misses.append("fewer than two samples ran, so no spread")
        sigma_pct = None

    text = [
        f"Written by scripts/mismatch.py (make mismatch) from ngspice operating points of the "
        f"schematic, {revision}.",
        "",
        f"benches/trimrange.sp at tt, 27 C and 3.6 V with the kit's mismatch on, seeds "
        f"{SEEDS[0]} to {SEEDS[-1]}. Each sample gives VREF at the nominal code "
        f"{ladder.NOMINAL_CODE} (untrimmed) and at codes 0 and 63, and the spare is the smaller "
        f"margin from 1.2 V to either end of the range, held to the trim_spare row's {limit:g}%.",
        "",
        "Results",
        "-------",
        "",
        f"{'figure':18} {'unit':>4} {'mean':>9} {'sigma':>9} {'lowest':>9} {'seed':>5} "
        f"{'highest':>9} {'seed':>5}",
        *table,
        "",
        *([f"The untrimmed VREF spreads by {sigma_pct:.3f}% (one sigma) over {len(good)} samples."]
          if sigma_pct is not None else []),
        "",
        "Misses",
        "------",
        "",
        *([f"- {miss}" for miss in misses] if misses else ["None."]),
        "",
        f"{len(misses)} misses in {len(results)} runs, {elapsed / 60:.1f} min on "
        f"{records.WORKERS} ngspice processes.",
    ]
    OUTPUT.write_text("\n".join(text) + "\n")
    print(f"mismatch: {len(misses)} misses, {elapsed / 60:.1f} min, written to "
          f"{OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
