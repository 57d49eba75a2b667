#!/usr/bin/env python3
"""Write doc/crossings.txt: the shortest bench of each block at the crossings of process,
passives, temperature and supply that the three sign-off corners leave out."""

import sys
import time as clock
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import bench, kit, records, spice  # noqa: E402

OUTPUT = ROOT / "doc" / "crossings.txt"
FOLDER = ROOT / "build" / "crossings"
BENCHES = ROOT / "benches"
CONFIG = ROOT / "signoff" / "ostrimref.toml"

# the trim spare of the skew corners, with the seeds of the trim_spare row
SPARE_SEEDS = tuple(range(1, 17))

# sf at -40 C and 2.5 V is where the core's low-current state sits closest to holding, so
# the start-up runs there with mismatch too, with the same seeds
STARTUP_CROSSING = "sf_cold_2v5"

# Line regulation aimed at on every corner, tighter than the specification's row
LINE_AIM = 1.0


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    temp: float
    vdd: float
    about: str


# The skew corners run at the trim condition, where their threshold shift eats into the
# untrimmed window, and the others at the temperature and supply that make them extreme.
CROSSINGS = (
    Crossing("ss_cold", "ss", "typ", -40, 2.5, "ss, typical passives, cold, lowest supply"),
    Crossing("ff_hot_2v5", "ff", "typ", 125, 2.5, "ff, typical passives, hot, lowest supply"),
    Crossing("ss_res_low", "ss", "low", -40, 2.5, "ss with low res, cold, lowest supply"),
    Crossing("ff_res_high", "ff", "high", 125, 5.5, "ff with high res, hot, highest supply"),
    Crossing("sf_res_low", "sf", "low", 27, 3.6, "sf with low res, trim condition"),
    Crossing("sf_res_high", "sf", "high", 27, 3.6, "sf with high res, trim condition"),
    Crossing("fs_res_low", "fs", "low", 27, 3.6, "fs with low res, trim condition"),
    Crossing("fs_res_high", "fs", "high", 27, 3.6, "fs with high res, trim condition"),
    Crossing("tt_cold_5v5", "tt", "typ", -40, 5.5, "tt, cold, highest supply"),
    Crossing("sf_cold_2v5", "sf", "typ", -40, 2.5, "sf, cold, lowest supply"),
    Crossing("sf_cold_res_low", "sf", "low", -40, 2.5, "sf with low res, cold, lowest supply"),
    Crossing("sf_cold_5v5", "sf", "typ", -40, 5.5, "sf, cold, highest supply"),
    Crossing("sf_hot_2v5", "sf", "typ", 125, 2.5, "sf, hot, lowest supply"),
    Crossing("sf_hot_5v5", "sf", "typ", 125, 5.5, "sf, hot, highest supply"),
    Crossing("fs_cold_2v5", "fs", "typ", -40, 2.5, "fs, cold, lowest supply"),
    Crossing("fs_cold_5v5", "fs", "typ", -40, 5.5, "fs, cold, highest supply"),
    Crossing("fs_hot_2v5", "fs", "typ", 125, 2.5, "fs, hot, lowest supply"),
    Crossing("fs_hot_5v5", "fs", "typ", 125, 5.5, "fs, hot, highest supply"),
)

NAME_WIDTH = max(len(crossing.name) for crossing in CROSSINGS)

# figure, the row that holds it, and whether the figure must stay above (min) or below (max)
FIGURES = {
    "trimrange": (("spare_pct", "trim_spare"),),
    "loop": (("pm_deg", "phase_margin"),),
    "startup": (("startup_us", "startup"), ("vref_overshoot_pct", "startup_overshoot")),
    "line": (("line_mv_per_v", "line_regulation"),),
}


@dataclass(frozen=True)
class Job:
    crossing: Crossing
    bench: str
    seed: int = 0


def limits() -> dict:
    """min and max of every row, locked and own, by row name."""
    rows = {}
    for path in (kit.LIMITS, CONFIG):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = (row.get("min"), row.get("max"))
    return rows


def header(job: Job, temp=None, vdd=None) -> str:
    crossing = job.crossing
    return kit.condition_header(crossing.process, crossing.passives, crossing.passives,
                                temp=crossing.temp if temp is None else temp,
                                vdd=crossing.vdd if vdd is None else vdd,
                                mismatch=job.seed > 0, seed=max(job.seed, 1))


def folder(job: Job) -> Path:
    name = job.bench + (f"_seed{job.seed}" if job.seed else "")
    path = FOLDER / job.crossing.name / name
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(kit.SPICEINIT)
    return path


def plain(job: Job, deck: str, names, temp=None, vdd=None) -> dict:
    text = records.bench_deck(BENCHES / deck, header(job, temp, vdd))
    log = spice.run(text, folder(job), job.bench)
    return spice.read_values(log, names)


def run(job: Job):
    """Figures of one bench at one crossing, or the error that stopped it."""
    try:
        if job.bench == "trimrange":
            # the trim_spare row's condition
            return plain(job, "trimrange.sp", ("vref_untrimmed_v", "vref_code0_v",
                                                "vref_code63_v", "spare_pct"), temp=27, vdd=3.6)
        if job.bench == "loop":
            return plain(job, "loop.sp", ("pm_deg", "ugf_hz", "gm_db"))
        if job.bench == "startup":
            figures = plain(job, "startup.sp", ("vref_final_v", "vref_peak_v",
                                                 "vref_overshoot_pct"))
            log = (folder(job) / "startup.log").read_text()
            try:
                figures.update(spice.read_values(log, ("startup_us",)))
            except spice.SpiceError:
                figures["startup_us"] = None
            return figures
        setup = bench.Setup(header=header(job), netlist=kit.netlist(), folder=folder(job))
        outcome = bench.line(setup, job.crossing.temp)
        return {"line_mv_per_v": outcome.figures["line_mv_per_v"], "code": outcome.trim.code}
    except (spice.SpiceError, bench.BenchError, records.RecordError, ValueError) as error:
        return str(error)


def judge(bench_name: str, figures: dict, rows: dict) -> list:
    misses = []
    for figure, row in FIGURES[bench_name]:
        value = figures.get(figure)
        low, high = rows[row]
        if value is None:
            misses.append(f"{figure} not printed: the final VREF "
                          f"{figures['vref_final_v']:.4f} V lies outside the trim range")
        elif low is not None and value < low:
            misses.append(f"{figure} = {value:.4g}, below {row}'s {low:g}")
        elif high is not None and value > high:
            misses.append(f"{figure} = {value:.4g}, above {row}'s {high:g}")
    return misses


def cell(value, digits: int) -> str:
    return "-" if value is None else f"{value:.{digits}f}"


def main() -> int:
    started = clock.monotonic()
    rows = limits()
    revision = records.netlist_revision()

    jobs = [Job(crossing, name) for crossing in CROSSINGS for name in FIGURES]
    # The trim spare is taken at 27 C and 3.6 V, so only the skew crossings at that
    # condition get mismatch samples; at the others they would repeat the same runs.
    skew = [crossing for crossing in CROSSINGS
            if crossing.process in ("sf", "fs") and crossing.temp == 27]
    jobs += [Job(crossing, "trimrange", seed) for crossing in skew for seed in SPARE_SEEDS]
    start_crossing = next(crossing for crossing in CROSSINGS if crossing.name == STARTUP_CROSSING)
    jobs += [Job(start_crossing, "startup", seed) for seed in SPARE_SEEDS]
    # longest first, so the two workers end together
    order = {"line": 0, "startup": 1, "loop": 2, "trimrange": 3}
    jobs.sort(key=lambda job: (order[job.bench], job.seed))
    results = dict(zip(jobs, records.run_parallel(run, jobs)))
    elapsed = clock.monotonic() - started

    misses, lines = [], []
    table = (f"{'crossing':{NAME_WIDTH}} {'process':7} {'res':4} {'temp':>5} {'VDD':>4} "
             f"{'untrimmed':>9} {'code 0':>7} {'code 63':>7} {'spare %':>7} {'PM deg':>6} "
             f"{'start us':>8} {'over %':>6} {'line mV/V':>9} {'code':>4}")
    lines += [table, "-" * len(table)]
    for crossing in CROSSINGS:
        found = {}
        for name in FIGURES:
            result = results[Job(crossing, name)]
            if isinstance(result, str):
                misses.append(f"{crossing.name}, {name}: the run failed, {result}")
                found[name] = {}
                continue
            found[name] = result
            misses += [f"{crossing.name}, {name}: {text}"
                       for text in judge(name, result, rows)]
            if name == "line" and result["line_mv_per_v"] > LINE_AIM:
                misses.append(f"{crossing.name}, line: {result['line_mv_per_v']:.3f} mV/V, "
                              f"above the {LINE_AIM:g} mV/V aimed at (the row allows "
                              f"{rows['line_regulation'][1]:g})")
        trim, loop = found["trimrange"], found["loop"]
        start, line = found["startup"], found["line"]
        lines.append(
            f"{crossing.name:{NAME_WIDTH}} {crossing.process:7} {crossing.passives:4} "
            f"{crossing.temp:5g} {crossing.vdd:4g} {cell(trim.get('vref_untrimmed_v'), 4):>9} "
            f"{cell(trim.get('vref_code0_v'), 4):>7} {cell(trim.get('vref_code63_v'), 4):>7} "
            f"{cell(trim.get('spare_pct'), 2):>7} {cell(loop.get('pm_deg'), 1):>6} "
            f"{cell(start.get('startup_us'), 1):>8} {cell(start.get('vref_overshoot_pct'), 2):>6} "
            f"{cell(line.get('line_mv_per_v'), 3):>9} {line.get('code', '-'):>4}")

    spare_lines = []
    for crossing in skew:
        samples = {}
        for seed in SPARE_SEEDS:
            result = results[Job(crossing, "trimrange", seed)]
            if isinstance(result, str):
                misses.append(f"{crossing.name}, trimrange seed {seed}: the run failed, {result}")
                continue
            samples[seed] = result["spare_pct"]
        if len(samples) < 2:
            continue
        figures = records.spread(samples, crossing.name)
        below = records.count_below(samples, rows["trim_spare"][0])
        if below:
            misses.append(f"{crossing.name}, trimrange: {below} of {len(samples)} samples keep "
                          f"less than {rows['trim_spare'][0]:g}% spare, the worst "
                          f"{figures.lowest[1]:.2f}% (seed {figures.lowest[0]})")
        spare_lines.append(f"{crossing.name:{NAME_WIDTH}} {len(samples):7d} {figures.mean:8.2f} "
                           f"{figures.sigma:8.2f} {figures.lowest[1]:8.2f} {figures.lowest[0]:>5}")

    start_lines = []
    for seed in SPARE_SEEDS:
        result = results[Job(start_crossing, "startup", seed)]
        if isinstance(result, str):
            misses.append(f"{STARTUP_CROSSING}, startup seed {seed}: the run failed, {result}")
            continue
        misses += [f"{STARTUP_CROSSING}, startup seed {seed}: {text}"
                   for text in judge("startup", result, rows)]
        start_lines.append(f"{seed:4d} {result['vref_final_v']:9.4f} "
                           f"{cell(result.get('startup_us'), 1):>8} "
                           f"{cell(result.get('vref_overshoot_pct'), 2):>6}")

    text = [
        f"Written by scripts/crossings.py (make crossings) from ngspice runs of the schematic, "
        f"{revision}.",
        "",
        "Each crossing runs the shortest bench of each block with the kit's process and passive "
        "corner at one temperature and supply: benches/trimrange.sp (always at 27 C and 3.6 V, "
        "the trim_spare row's condition), benches/loop.sp, benches/startup.sp and the trimmed "
        "line bench of ostrimref/bench.py (trim at 27 C and 3.6 V, then 2.5 to 5.5 V at the "
        "crossing's temperature). Each figure is held to the row that holds it on the sign-off "
        f"corners. Line regulation is also held to the {LINE_AIM:g} mV/V aimed at. The "
        "mismatch samples of the skew corners and of the start-up at "
        f"{STARTUP_CROSSING} use the seeds of the trim_spare row "
        f"({SPARE_SEEDS[0]} to {SPARE_SEEDS[-1]}).",
        "",
        "Results",
        "-------",
        "",
        *lines,
        "",
        "VREF in V at the nominal code and at codes 0 and 63, the spare to 1.2 V in percent, "
        "the phase margin as the worse of codes 0 and 63, the start-up time and overshoot at "
        "the crossing's supply, and the line regulation at the trimmed code.",
        "",
        "Trim spare with mismatch",
        "------------------------",
        "",
        f"{'crossing':{NAME_WIDTH}} {'samples':>7} {'mean %':>8} {'sigma %':>8} "
        f"{'worst %':>8} {'seed':>5}",
        *spare_lines,
        "",
        f"Start-up with mismatch at {STARTUP_CROSSING}",
        "-" * len(f"Start-up with mismatch at {STARTUP_CROSSING}"),
        "",
        "benches/startup.sp at code 41, 10 us ramp to 2.5 V, 10 ns step: final VREF in V, "
        "start-up time in us and peak over final in percent.",
        "",
        f"{'seed':>4} {'final V':>9} {'start us':>8} {'over %':>6}",
        *start_lines,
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
    print(f"crossings: {len(misses)} misses, {elapsed / 60:.1f} min, written to "
          f"{OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
