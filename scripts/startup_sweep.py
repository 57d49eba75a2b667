#!/usr/bin/env python3
"""Write doc/startup_sweep.txt: start-up of the whole macro on supply ramps, after supply dips
and after VCORE is pulled low, at the six corners, each at two maximum steps."""

import resource
import sys
import time as clock
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import bench, kit, ladder, records, spice  # noqa: E402

OUTPUT = ROOT / "doc" / "startup_sweep.txt"
FOLDER = ROOT / "build" / "startup_sweep"
BENCHES = ROOT / "benches"
SKEW = ROOT / "signoff" / "ostrimref_skew.toml"

CORNERS = ("tt", "slow_cold", "fast_hot", "fs_cold", "sf_cold", "sf_hot")
STEPS = (10e-9, 5e-9)
COARSE_STEP = 0.2e-6

# A settled part moves VREF and VCORE by less than 1 uV over a window at a 10 ns step, and the
# limit cycle moves them by hundreds of mV. 0.1 mV, a thirtieth of a trim step, sits far from both.
SETTLED_V = 0.1e-3
WINDOW = 30e-6
STARTUP_LIMIT = 200e-6
TOLERANCE = 0.01
PEAK_LIMIT_PCT = 5.0

# A VREF miss is put down to the amplifier when VCORE holds within this fraction of its mean.
CORE_STEADY = 0.01

# 10 us ramps, then VCORE pulled down
FAST_RAMP = 10e-6
FAST_VDD = (2.5, 3.6, 5.5)
PULL_AT = STARTUP_LIMIT + WINDOW
PULL_EDGE = 0.1e-6
PULL_WIDTH = 1e-6
RECOVERY = 120e-6

# supply dips from 3.6 V, once the part has started on a 10 us ramp and settled
# At slow_cold and fs_cold the DC solution at 3.6 V holds the kick on with VCORE near 0.8 V,
# an unstable equilibrium that the part leaves only after 15 to 60 us, so no dip starts
# from an operating point.
DIP_FROM_V = 3.6
DIP_LEVELS = (1.0, 1.8)
DIP_AT = STARTUP_LIMIT + WINDOW
DIP_FALL = 1e-6
DIP_LENGTH = 50e-6
DIP_RISE = 10e-6

# slow ramps, and the fine windows around the fastest rise of VCORE and of VREF
SLOW_RAMPS = (1e-3, 10e-3)
SLOW_VDD = (2.5, 3.6, 5.5)
SLOW_SETTLE = 50e-6
FINE_LEAD = 20e-6
FINE_SPAN = 100e-6

DECK = """* ostrimref start-up sweep, {about}, {corner}, {label} maximum step
{header}
{netlist}
.include {benches}/codes.spice
.param code={{code_nominal}}

* supply, trim pins following it, load
vsupply vsup 0 {source}
rsupply vsup vdd_pin 1
.include {benches}/trim_pins.spice

xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref

.include {benches}/load.spice

* disturbance, a 10/1 NMOS that pulls VCORE down while its gate is high
vpull pull_drive 0 {pull}
rpull pull_drive pull_gate 1k
xpull xdut.vcore pull_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
{state}
.control
save v(vdd_pin) v(xdut.vcore) v(vref) v(xdut.a) v(xdut.b)
tran {step:g} {stop} 0 {step:g}
set wr_singlescale
wrdata {name}.txt v(vdd_pin) v(xdut.vcore) v(vref) v(xdut.a)-v(xdut.b)
{keep}
.endc
.end
"""


def corners() -> dict:
    """The locked corners and the skew corners of the project's configurations, by name."""
    found = {}
    for path in (kit.LIMITS, SKEW):
        for corner in tomllib.loads(path.read_text())["corner"]:
            found[corner["name"]] = corner
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise RuntimeError(f"no corner {', '.join(missing)} in {kit.LIMITS.name} or {SKEW.name}")
    return found


def corner_header(name: str, vdd: float) -> str:
    corner = corners()[name]
    return kit.condition_header(corner["process"], corner.get("res", "typ"),
                                corner.get("cap", "typ"), temp=corner["temp"], vdd=vdd)


@dataclass(frozen=True)
class Phase:
    label: str
    event: float      # what the start-up time counts from, None where none is taken
    stop: float       # end of the settled window
    limit: float      # latest start-up time
    reference: str    # the phase whose operating point this one must return to


@dataclass(frozen=True)
class Case:
    name: str
    about: str
    vdd: float
    source: str
    pull: str
    stop: float
    phases: tuple
    ramp: float = None   # length of a slow ramp, run coarse outside its fine windows


@dataclass(frozen=True)
class Piece:
    start: float
    stop: float
    step: float


@dataclass(frozen=True)
class Run:
    corner: str
    case: Case
    label: str
    pieces: tuple
    state: str = None    # the .ic file, in the case's folder, that the first piece starts from
    keep: bool = False   # write the last state for a run that continues


@dataclass(frozen=True)
class Result:
    trace: np.ndarray
    error: str
    cpu: float
    jumps: tuple = ()   # (time, VCORE step, VREF step) where one piece hands over to the next


@dataclass
class Figures:
    phase: Phase
    vref_v: float = None
    vref_pp_v: float = None
    vcore_v: float = None
    vcore_pp_v: float = None
    drop_v: float = None
    startup_s: float = None
    peak_v: float = None
    settled: bool = False


def ramp_source(vdd: float, duration: float, start: float) -> str:
    """The supply of a ramp from 0 to vdd over duration, seen from a piece that starts at start."""
    if start >= duration:
        return f"dc {vdd:g}"
    return f"pwl(0 {vdd * start / duration:.9g} {duration - start:.9g} {vdd:g})"


def fast_ramp(vdd: float) -> Case:
    release = PULL_AT + 2 * PULL_EDGE + PULL_WIDTH
    stop = release + RECOVERY
    pull = (f"pwl(0 0 {PULL_AT:g} 0 {PULL_AT + PULL_EDGE:g} {vdd:g} "
            f"{PULL_AT + PULL_EDGE + PULL_WIDTH:g} {vdd:g} {release:g} 0)")
    return Case(name=f"ramp_10us_{vdd:g}V", about=f"10 us ramp to {vdd:g} V, then VCORE pulled down",
                vdd=vdd, source=f"pwl(0 0 {FAST_RAMP:g} {vdd:g})", pull=pull, stop=stop,
                phases=(Phase("start-up", 0.0, PULL_AT, STARTUP_LIMIT, None),
                        Phase("pull-down", release, stop, RECOVERY - WINDOW, "start-up")))


def slow_ramp(duration: float, vdd: float) -> Case:
    stop = duration + SLOW_SETTLE
    return Case(name=f"ramp_{duration * 1e3:g}ms_{vdd:g}V", about=f"{duration * 1e3:g} ms ramp to {vdd:g} V",
                vdd=vdd, source=ramp_source(vdd, duration, 0.0), pull="0", stop=stop,
                phases=(Phase("start-up", 0.0, stop, stop - WINDOW, None),), ramp=duration)


def dip(level: float) -> Case:
    back = DIP_AT + DIP_FALL + DIP_LENGTH
    stop = back + STARTUP_LIMIT + WINDOW
    source = (f"pwl(0 0 {FAST_RAMP:g} {DIP_FROM_V:g} {DIP_AT:g} {DIP_FROM_V:g} "
              f"{DIP_AT + DIP_FALL:g} {level:g} {back:g} {level:g} {back + DIP_RISE:g} "
              f"{DIP_FROM_V:g})")
    return Case(name=f"dip_{level:g}V", about=f"dip from {DIP_FROM_V:g} V to {level:g} V for "
                f"{DIP_LENGTH * 1e6:g} us", vdd=DIP_FROM_V, source=source, pull="0", stop=stop,
                phases=(Phase("before the dip", None, DIP_AT, None, None),
                        Phase("after the dip", back, stop, STARTUP_LIMIT, "before the dip")))


CASES = (tuple(fast_ramp(vdd) for vdd in FAST_VDD)
         + tuple(slow_ramp(duration, vdd) for duration in SLOW_RAMPS for vdd in SLOW_VDD)
         + tuple(dip(level) for level in DIP_LEVELS))


def fine_windows(events, stop: float, lead: float = FINE_LEAD, span: float = FINE_SPAN):
    """Windows from lead before to span after each event, clipped to the run and merged."""
    windows = []
    for event in sorted(events):
        start, end = max(0.0, event - lead), min(stop, event + span)
        if windows and start <= windows[-1][1]:
            windows[-1] = (windows[-1][0], max(windows[-1][1], end))
        elif start < end:
            windows.append((start, end))
    return windows


def chain(windows, settle_from: float, stop: float, step: float):
    """Pieces from the first fine window to the end: fine in each window and from settle_from
    on, coarse in between. The coarse head before the first window is run once for both steps."""
    fine = list(windows)
    if fine and fine[-1][1] >= settle_from:
        fine[-1] = (fine[-1][0], stop)
    else:
        fine.append((settle_from, stop))
    pieces, time = [], fine[0][0]
    for start, end in fine:
        if start > time:
            pieces.append(Piece(time, start, COARSE_STEP))
        pieces.append(Piece(max(start, time), end, step))
        time = end
    return tuple(pieces)


def joined(head, rest):
    """A trace continued by another, the second one's first sample dropped."""
    return np.concatenate([head, rest[:, rest[0] > head[0][-1]]], axis=1)


def step_label(step: float) -> str:
    return f"{step * 1e9:g} ns"


def folder_of(corner: str, case: Case) -> Path:
    return FOLDER / corner / case.name


def deck(case: Case, corner: str, piece: Piece, name: str, state: Path = None,
         keep: bool = False) -> str:
    source = ramp_source(case.vdd, case.ramp, piece.start) if case.ramp else case.source
    label = "coarse" if piece.step == COARSE_STEP else step_label(piece.step)
    return DECK.format(about=case.about, corner=corner, label=label, step=piece.step,
                       header=corner_header(corner, case.vdd).rstrip("\n"),
                       netlist=kit.netlist().rstrip("\n"), benches=BENCHES, source=source,
                       pull=case.pull, state=f".include {state}" if state else "",
                       stop=f"{piece.stop - piece.start:.12g}", name=name,
                       keep=f"wrnodev {name}.ic" if keep else "")


def simulate(run: Run) -> Result:
    """Run the pieces one after another, each from the last state of the one before."""
    folder = folder_of(run.corner, run.case)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    traces, jumps, state = [], [], folder / run.state if run.state else None
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(kit.SPICEINIT)
        for index, piece in enumerate(run.pieces):
            name = run.label.replace(" ", "") + (f"_{index}" if len(run.pieces) > 1 else "")
            last = index == len(run.pieces) - 1
            spice.run(deck(run.case, run.corner, piece, name, state, keep=run.keep or not last),
                      folder, name)
            trace = np.array(spice.read_table(folder / f"{name}.txt", 5))
            trace[0] += piece.start
            if traces:
                jumps.append(handover(traces[-1], trace))
                trace = trace[:, trace[0] > traces[-1][0][-1]]
            traces.append(trace)
            state = folder / f"{name}.ic"
        error = None
    except spice.SpiceError as failure:
        error = str(failure)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime
    return Result(np.concatenate(traces, axis=1) if traces and error is None else None, error, cpu,
                  tuple(jumps))


def handover(before, after):
    """Time of a handover and how far VCORE and VREF step across it."""
    return (float(after[0][0]), float(after[2][0] - before[2][-1]),
            float(after[3][0] - before[3][-1]))


def fastest_rise(time, values, stop: float, spacing: float = COARSE_STEP) -> float:
    """Middle of the steepest rise before stop, over steps of the coarse run's spacing, so the
    microvolts that a handover adds in one solver step do not count as a rise."""
    grid = np.arange(time[0], min(stop, time[-1]) + spacing / 2, spacing)
    slope = np.diff(np.interp(grid, time, values))
    index = int(np.argmax(slope))
    return float(0.5 * (grid[index] + grid[index + 1]))


def events(trace, stop: float):
    """When VCORE and VREF rise fastest, the core's start and the release of the output."""
    time, _, vcore, vref, _ = trace
    return fastest_rise(time, vcore, stop), fastest_rise(time, vref, stop)


def measure(trace, phase: Phase, reference: Figures, trim_range):
    """Figures and misses of one phase of one run."""
    time, _, vcore, vref, drop = trace
    start = phase.stop - WINDOW
    figures = Figures(phase)
    figures.vref_v = records.window_mean(time, vref, start, phase.stop)
    figures.vref_pp_v = records.peak_to_peak(time, vref, start, phase.stop)
    figures.vcore_v = records.window_mean(time, vcore, start, phase.stop)
    figures.vcore_pp_v = records.peak_to_peak(time, vcore, start, phase.stop)
    figures.drop_v = records.window_mean(time, drop, start, phase.stop)
    figures.settled = figures.vref_pp_v <= SETTLED_V and figures.vcore_pp_v <= SETTLED_V
    window = f"{start * 1e6:g} to {phase.stop * 1e6:g} us"
    drop_inside = bench.CORE_DROP_V[0] <= figures.drop_v <= bench.CORE_DROP_V[1]
    core_steady = figures.vcore_pp_v <= CORE_STEADY * figures.vcore_v and drop_inside

    misses, output = [], []
    low, high = trim_range
    if figures.vcore_pp_v > SETTLED_V:
        period = records.oscillation_period(time, vcore, start, phase.stop)
        cycle = f", repeating every {period * 1e6:.2f} us" if period else ""
        misses.append(f"not settled: VCORE moves {compact(figures.vcore_pp_v * 1e3)} mV "
                      f"peak-to-peak over {window}{cycle}")
    elif not drop_inside:
        misses.append(f"{figures.drop_v * 1e3:.1f} mV across the core's R lies outside "
                      f"{bench.CORE_DROP_V[0] * 1e3:g} to {bench.CORE_DROP_V[1] * 1e3:g} mV")
    if figures.vref_pp_v > SETTLED_V:
        output.append(f"not settled: VREF moves {compact(figures.vref_pp_v * 1e3)} mV about a mean "
                      f"of {figures.vref_v:.4f} V over {window}")
    elif not low <= figures.vref_v <= high:
        output.append(f"VREF {figures.vref_v:.4f} V lies outside the trim range, "
                      f"{low:.4f} to {high:.4f} V")

    if phase.event is not None:
        _, figures.peak_v = records.peak(time, vref, phase.event, phase.stop)
        if figures.settled:
            figures.startup_s = records.settling_time(time, vref, figures.vref_v, phase.event,
                                                      phase.stop, TOLERANCE)
            overshoot = records.overshoot_pct(figures.peak_v, figures.vref_v)
            if figures.startup_s is None:
                output.append("VREF does not stay within 1% of its final value")
            elif figures.startup_s > phase.limit:
                output.append(f"start-up takes {figures.startup_s * 1e6:.1f} us, more than "
                              f"{phase.limit * 1e6:g} us")
            if overshoot > PEAK_LIMIT_PCT:
                output.append(f"VREF peaks {overshoot:.1f}% over its final value")

    # VREF astray while the core holds: the output stage's miss, VCORE's small movement with it
    if output and core_steady:
        misses = [f"{text} (amplifier: VCORE holds {figures.vcore_v:.4f} V within "
                  f"{CORE_STEADY:.0%})" for text in misses + output]
    else:
        misses += output

    if reference is not None and reference.settled and figures.settled:
        moved_vref = figures.vref_v - reference.vref_v
        moved_vcore = figures.vcore_v - reference.vcore_v
        if max(abs(moved_vref), abs(moved_vcore)) > SETTLED_V:
            misses.append(f"does not return to the operating point of '{reference.phase.label}' "
                          f"(VREF {moved_vref * 1e3:+.3f} mV, VCORE {moved_vcore * 1e3:+.3f} mV)")
    return figures, misses


def number(value, scale: float, digits: int) -> str:
    return "-" if value is None else f"{value * scale:.{digits}f}"


def compact(value: float) -> str:
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"


def cost(run: Run) -> float:
    return sum((piece.stop - piece.start) / piece.step for piece in run.pieces)


def run_all(runs, results: dict) -> None:
    runs = sorted(runs, key=cost, reverse=True)
    for run, result in zip(runs, records.run_parallel(simulate, runs)):
        results[(run.corner, run.case.name, run.label)] = result


def main() -> int:
    started = clock.monotonic()
    trim_range = records.trim_range()
    revision = records.netlist_revision()
    results, windows = {}, {}

    # whole runs at both steps, and a coarse survey of each slow ramp
    first = []
    for corner in CORNERS:
        for case in CASES:
            if case.ramp:
                first.append(Run(corner, case, "survey", (Piece(0.0, case.stop, COARSE_STEP),)))
            else:
                first += [Run(corner, case, step_label(step), (Piece(0.0, case.stop, step),))
                          for step in STEPS]
    run_all(first, results)

    # the coarse head of each slow ramp up to its first fine window, shared by both steps
    heads = []
    for corner in CORNERS:
        for case in CASES:
            survey = results.get((corner, case.name, "survey"))
            if not case.ramp or survey.error is not None:
                continue
            windows[(corner, case.name)] = fine_windows(events(survey.trace, case.stop), case.stop)
            start = windows[(corner, case.name)][0][0]
            if start > 0:
                heads.append(Run(corner, case, "head", (Piece(0.0, start, COARSE_STEP),),
                                 keep=True))
    run_all(heads, results)

    # both steps through the fine windows, coarse between them, fine again to the end
    chains = []
    for corner, name in windows:
        case = next(case for case in CASES if case.name == name)
        head = results.get((corner, name, "head"))
        if head is not None and head.error is not None:
            continue
        for step in STEPS:
            pieces = chain(windows[(corner, name)], case.ramp, case.stop, step)
            chains.append(Run(corner, case, step_label(step), pieces,
                              state="head.ic" if head is not None else None))
    run_all(chains, results)

    elapsed = clock.monotonic() - started
    cpu = sum(result.cpu for result in results.values())
    rows, misses, placed, steps = [], [], [], []
    for corner in CORNERS:
        for case in CASES:
            finals = {}
            for step in STEPS:
                label = step_label(step)
                where = f"{corner}, {case.about}, {label}"
                failed = [results[key] for key in ((corner, case.name, "survey"),
                                                   (corner, case.name, "head"))
                          if key in results and results[key].error is not None]
                if failed:
                    misses.append(f"{where}: the coarse run failed, {failed[0].error}")
                    continue
                result = results[(corner, case.name, label)]
                if result.error is not None:
                    misses.append(f"{where}: ngspice failed, {result.error}")
                    continue
                trace = result.trace
                steps += [(where, *jump) for jump in result.jumps]
                if (corner, case.name, "head") in results:
                    head = results[(corner, case.name, "head")].trace
                    steps.append((where, *handover(head, trace)))
                    trace = joined(head, trace)
                if case.ramp:
                    fine = windows[(corner, case.name)]
                    placed.append(f"{corner}, {case.about}: " + ", ".join(
                        f"{start * 1e6:.0f} to {end * 1e6:.0f} us" for start, end in fine))
                    for what, moment in zip(("VCORE", "VREF"), events(trace, case.stop)):
                        if not any(start <= moment <= end for start, end in fine):
                            misses.append(f"{where}: {what} rises fastest at {moment * 1e6:.1f} us, "
                                          "outside the fine windows")
                done = {}
                for phase in case.phases:
                    figures, found = measure(trace, phase, done.get(phase.reference), trim_range)
                    done[phase.label] = figures
                    finals[(phase.label, label)] = figures
                    rows.append((corner, case, label, figures, not found))
                    misses += [f"{where}, {phase.label}: {text}" for text in found]

            for phase in case.phases:
                pair = [finals.get((phase.label, step_label(step))) for step in STEPS]
                if None in pair:
                    continue
                settled = [figures.settled for figures in pair]
                if settled[0] != settled[1]:
                    which = [step_label(step) for step, done in zip(STEPS, settled) if done]
                    misses.append(f"{corner}, {case.about}, {phase.label}: halving the step "
                                  f"changes the outcome, only the {which[0]} run settles")
                    continue
                if not all(settled):
                    continue
                moved = pair[1].vref_v - pair[0].vref_v
                if abs(moved) > SETTLED_V:
                    misses.append(f"{corner}, {case.about}, {phase.label}: halving the step moves "
                                  f"the final VREF by {moved * 1e3:+.3f} mV")

    for where, moment, vcore_step, vref_step in steps:
        if max(abs(vcore_step), abs(vref_step)) > SETTLED_V:
            misses.append(f"{where}: the handover at {moment * 1e6:.1f} us moves VCORE by "
                          f"{vcore_step * 1e3:+.3f} mV and VREF by {vref_step * 1e3:+.3f} mV")
    largest = max((max(abs(vcore_step), abs(vref_step)) for _, _, vcore_step, vref_step in steps),
                  default=0.0)
    write(rows, misses, sorted(set(placed), key=placed.index), largest, trim_range, revision,
          elapsed, cpu, len(results))
    print(f"startup_sweep: {len(misses)} misses, {elapsed / 60:.1f} min, written to "
          f"{OUTPUT.relative_to(ROOT)}")
    return 0


def write(rows, misses, placed, largest, trim_range, revision, elapsed, cpu, count) -> None:
    low, high = trim_range
    lines = [
        f"Written by scripts/startup_sweep.py (make startup-sweep) from ngspice transients of the "
        f"schematic, {revision}.",
        "",
        f"CPU time {cpu / 60:.1f} min in {count} ngspice runs, {elapsed / 60:.1f} min on "
        f"{records.WORKERS} ngspice processes.",
        "",
        f"The whole macro runs at code {ladder.NOMINAL_CODE} with the bench stimulus: VDD through "
        "1 ohm, each TRIM pin following the supply through 1 kohm, 10 pF and the gate of a 10/1 "
        "nfet_g5v0d10v5 on VREF. A second 10/1 NMOS on VCORE, off in every run but the pull-down, "
        "takes VCORE to ground for 1 us (gate edges of 0.1 us) once the part has settled. Each "
        f"corner keeps its process, passives and temperature ({', '.join(CORNERS)}; fs_cold, "
        "sf_cold and sf_hot from signoff/ostrimref_skew.toml), and the case sets the supply.",
        "",
        "Every case runs at a maximum step of 10 ns and of 5 ns (the fourth argument of tran). A "
        f"phase is settled when VREF and VCORE each move at most {SETTLED_V * 1e3:g} mV "
        f"peak-to-peak over the last {WINDOW * 1e6:g} us before its end. The final VREF is the "
        f"mean over that window and must lie in the trim range of benches/codes.spice "
        f"({low:.5f} to {high:.5f} V), the drop across the core's R must lie in the window of the "
        f"trimmed benches ({bench.CORE_DROP_V[0] * 1e3:g} to {bench.CORE_DROP_V[1] * 1e3:g} mV), "
        f"and the two steps must agree on the final VREF within {SETTLED_V * 1e3:g} mV. The "
        "start-up time counts from the start of the ramp, the start of the supply's return after "
        "a dip, or the release of the pull-down, to the point after which VREF stays within 1% "
        "of its final value. The peak is the highest VREF in the same span, and a peak more than "
        f"{PEAK_LIMIT_PCT:g}% over the final VREF is a miss. A VREF miss while VCORE holds within "
        f"{CORE_STEADY:.0%} of its mean, with the drop in its window, is marked as the "
        "amplifier's.",
        "",
        "The 10 us ramp settles for 200 us, then VCORE is pulled down, and the part must settle "
        "again within 90 us of the release and return to the operating point of the start-up. A "
        "dip starts once the part has settled for 200 us after a 10 us ramp to 3.6 V, falls in "
        "1 us, stays low for 50 us and rises back in 10 us, and must return to the operating "
        "point held before it. Both run whole at each step.",
        "",
        f"A slow ramp (1 ms and 10 ms) runs first at a {COARSE_STEP * 1e6:g} us maximum step to "
        "find where VCORE and VREF rise fastest, the core's start and the release of the "
        f"amplifier's hold. Each step then runs {FINE_LEAD * 1e6:g} us before to "
        f"{FINE_SPAN * 1e6:g} us after each of those points, merged where they overlap, and from "
        "the end of the ramp to 50 us after it. Between the fine windows it runs at the coarse "
        "step, and each piece starts from the last state of the one before (every node voltage, "
        "written by ngspice's wrnodev and read back as .ic). A handover moves VCORE and VREF by "
        f"at most {largest * 1e6:.1f} uV here, and one of more than {SETTLED_V * 1e3:g} mV would be "
        "a miss. A run whose fastest rise of VCORE or VREF, over steps of the coarse spacing, "
        "falls outside its fine windows is a miss. A slow ramp must bring VREF within 1% of its "
        "final value by the start of the settled window, 20 us after the end of the ramp.",
        "",
        "Results",
        "-------",
        "",
    ]
    header = (f"{'corner':10} {'case':40} {'step':5} {'phase':15} {'VREF (V)':>9} "
              f"{'p-p (mV)':>9} {'VCORE (V)':>9} {'p-p (mV)':>9} {'ID*R (mV)':>9} "
              f"{'start-up':>9} {'peak (V)':>8} {'overshoot':>9}  result")
    lines += [header, "-" * len(header)]
    for corner, case, step, figures, clean in rows:
        overshoot = None
        if figures.peak_v is not None and figures.settled:
            overshoot = records.overshoot_pct(figures.peak_v, figures.vref_v)
        lines.append(
            f"{corner:10} {case.about[:40]:40} {step:5} {figures.phase.label:15} "
            f"{figures.vref_v:9.5f} {figures.vref_pp_v * 1e3:9.4g} {figures.vcore_v:9.5f} "
            f"{figures.vcore_pp_v * 1e3:9.4g} {figures.drop_v * 1e3:9.2f} "
            f"{number(figures.startup_s, 1e6, 1):>9} {number(figures.peak_v, 1, 3):>8} "
            f"{number(overshoot, 1, 1):>9}  {'pass' if clean else 'MISS'}")
    lines += ["", "Start-up and recovery times are in us, overshoot in percent of the final VREF.",
              "", "Fine windows of the slow ramps, from the coarse survey", ""]
    lines += [f"- {text}" for text in placed]
    lines += ["", "Misses", "------", ""]
    lines += [f"- {text}" for text in misses] if misses else ["None."]

    lines += ["", "Summary", "-------", ""]
    timed = {f"{corner}, {case.about}, {step}, {figures.phase.label}": figures.startup_s
             for corner, case, step, figures, _ in rows
             if figures.startup_s is not None and figures.phase.limit == STARTUP_LIMIT}
    peaks = {f"{corner}, {case.about}, {step}, {figures.phase.label}":
             records.overshoot_pct(figures.peak_v, figures.vref_v)
             for corner, case, step, figures, _ in rows
             if figures.peak_v is not None and figures.settled}
    if timed:
        where, value = records.worst(timed, lowest=False)
        lines.append(f"The longest start-up against the 200 us limit is {value * 1e6:.1f} us "
                     f"({where}).")
    if peaks:
        where, value = records.worst(peaks, lowest=False)
        lines.append(f"The largest overshoot of a settled phase is {value:.1f}% ({where}).")
    output = sum("(amplifier:" in text for text in misses)
    lines.append(f"{len(misses)} misses in {len(rows)} phases, {output} of them the amplifier's.")
    OUTPUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
