#!/usr/bin/env python3
"""Write doc/startup_sweep.txt: start-up of the whole macro on supply ramps, after supply dips
and after the core is pulled down, at tt, slow_cold and fast_hot, each at two maximum steps."""

import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import bench, kit, ladder, records, spice  # noqa: E402

OUTPUT = ROOT / "doc" / "startup_sweep.txt"
FOLDER = ROOT / "build" / "startup_sweep"
BENCHES = ROOT / "benches"

CORNERS = ("tt", "slow_cold", "fast_hot")
STEPS = (10e-9, 5e-9)
COARSE_STEP = 0.2e-6

# A settled part moves VREF and VCORE by less than 1 uV over a window at a 10 ns step, and the
# limit cycle moves them by hundreds of mV. 0.1 mV, a thirtieth of a trim step, sits far from both.
SETTLED_V = 0.1e-3
WINDOW = 30e-6
STARTUP_LIMIT = 200e-6
TOLERANCE = 0.01

# 10 us ramps, then VCORE pulled down
FAST_RAMP = 10e-6
PULL_AT = STARTUP_LIMIT + WINDOW
PULL_EDGE = 0.1e-6
PULL_WIDTH = 1e-6
RECOVERY = 120e-6

# supply dips from 3.6 V, from the operating point
DIP_FROM_V = 3.6
DIP_AT = WINDOW
DIP_FALL = 1e-6
DIP_LENGTH = 50e-6
DIP_RISE = 10e-6

# slow ramps, to 3.6 V only
SLOW_VDD = 3.6
SLOW_SETTLE = 50e-6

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
save v(vdd_pin) v(xdut.vcore) v(vref) v(xdut.xcore.a) v(xdut.xcore.b)
tran {step:g} {stop:g} 0 {step:g}
set wr_singlescale
wrdata {name}.txt v(vdd_pin) v(xdut.vcore) v(vref) v(xdut.xcore.a)-v(xdut.xcore.b)
{keep}
.endc
.end
"""


@dataclass(frozen=True)
class Phase:
    label: str
    event: float      # what the start-up time counts from, None for a part started at its operating point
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
    coarse: float = None   # end of the coarse segment that the fine runs continue from


@dataclass(frozen=True)
class Run:
    corner: str
    case: str
    step: str
    deck: str
    folder: Path


@dataclass(frozen=True)
class Result:
    trace: np.ndarray
    error: str
    seconds: float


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


def fast_ramp(vdd: float) -> Case:
    release = PULL_AT + 2 * PULL_EDGE + PULL_WIDTH
    stop = release + RECOVERY
    pull = (f"pwl(0 0 {PULL_AT:g} 0 {PULL_AT + PULL_EDGE:g} {vdd:g} "
            f"{PULL_AT + PULL_EDGE + PULL_WIDTH:g} {vdd:g} {release:g} 0)")
    return Case(name=f"ramp_10us_{vdd:g}V", about=f"10 us ramp to {vdd:g} V, then VCORE pulled down",
                vdd=vdd, source=f"pwl(0 0 {FAST_RAMP:g} {vdd:g})", pull=pull, stop=stop,
                phases=(Phase("start-up", 0.0, PULL_AT, STARTUP_LIMIT, None),
                        Phase("pull-down", release, stop, RECOVERY - WINDOW, "start-up")))


def slow_ramp(duration: float, coarse: bool) -> Case:
    stop = duration + SLOW_SETTLE
    return Case(name=f"ramp_{duration * 1e3:g}ms_{SLOW_VDD:g}V",
                about=f"{duration * 1e3:g} ms ramp to {SLOW_VDD:g} V", vdd=SLOW_VDD,
                source=f"pwl(0 0 {duration:g} {SLOW_VDD:g})", pull="0", stop=stop,
                phases=(Phase("start-up", 0.0, stop, stop - WINDOW, None),),
                coarse=duration if coarse else None)


def dip(level: float) -> Case:
    back = DIP_AT + DIP_FALL + DIP_LENGTH
    stop = back + STARTUP_LIMIT + WINDOW
    source = (f"pwl(0 {DIP_FROM_V:g} {DIP_AT:g} {DIP_FROM_V:g} {DIP_AT + DIP_FALL:g} {level:g} "
              f"{back:g} {level:g} {back + DIP_RISE:g} {DIP_FROM_V:g})")
    return Case(name=f"dip_{level:g}V", about=f"dip from {DIP_FROM_V:g} V to {level:g} V for "
                f"{DIP_LENGTH * 1e6:g} us", vdd=DIP_FROM_V, source=source, pull="0", stop=stop,
                phases=(Phase("before the dip", None, DIP_AT, None, None),
                        Phase("after the dip", back, stop, STARTUP_LIMIT, "before the dip")))


CASES = (fast_ramp(2.5), fast_ramp(3.6), fast_ramp(5.5), slow_ramp(1e-3, coarse=False),
         slow_ramp(10e-3, coarse=True), dip(1.0), dip(1.8))


def step_label(step: float) -> str:
    return f"{step * 1e9:g} ns"


def deck(case: Case, corner: str, step: float, stop: float, name: str, source: str = None,
         state: Path = None, keep: bool = False) -> str:
    return DECK.format(about=case.about, corner=corner, label=step_label(step), step=step,
                       header=kit.header(corner, vdd=case.vdd).rstrip("\n"),
                       netlist=kit.netlist().rstrip("\n"), benches=BENCHES,
                       source=source or case.source, pull=case.pull,
                       state=f".include {state}" if state else "", stop=stop, name=name,
                       keep=f"wrnodev {name}.ic" if keep else "")


def simulate(run: Run) -> Result:
    started = clock.monotonic()
    name = run.step.replace(" ", "")
    try:
        run.folder.mkdir(parents=True, exist_ok=True)
        (run.folder / ".spiceinit").write_text(kit.SPICEINIT)
        spice.run(run.deck, run.folder, name)
        trace = np.array(spice.read_table(run.folder / f"{name}.txt", 5))
        return Result(trace, None, clock.monotonic() - started)
    except spice.SpiceError as error:
        return Result(None, str(error), clock.monotonic() - started)


def runs_first(case: Case, corner: str):
    """The runs that need nothing before them: both steps, or the coarse segment."""
    folder = FOLDER / corner / case.name
    if case.coarse is None:
        return [Run(corner, case.name, step_label(step),
                    deck(case, corner, step, case.stop, step_label(step).replace(" ", "")), folder)
                for step in STEPS]
    return [Run(corner, case.name, "coarse",
                deck(case, corner, COARSE_STEP, case.coarse, "coarse", keep=True), folder)]


def runs_continued(case: Case, corner: str):
    """Both steps from the state at the end of the coarse segment, the supply held at its end."""
    folder = FOLDER / corner / case.name
    return [Run(corner, case.name, step_label(step),
                deck(case, corner, step, case.stop - case.coarse,
                     step_label(step).replace(" ", ""), source=f"dc {case.vdd:g}",
                     state=folder / "coarse.ic"), folder)
            for step in STEPS]


def joined(coarse: np.ndarray, fine: np.ndarray, offset: float) -> np.ndarray:
    later = fine[:, fine[0] > 0].copy()
    later[0] += offset
    return np.concatenate([coarse, later], axis=1)


def measure(trace: np.ndarray, phase: Phase, reference: Figures, trim_range):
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

    misses = []
    low, high = trim_range
    if not figures.settled:
        period = records.oscillation_period(time, vcore, start, phase.stop)
        cycle = f", repeating every {period * 1e6:.2f} us" if period else ""
        misses.append(f"not settled: VREF moves {compact(figures.vref_pp_v * 1e3)} mV about a "
                      f"mean of {figures.vref_v:.4f} V and VCORE {compact(figures.vcore_pp_v * 1e3)} "
                      f"mV peak-to-peak over {window}{cycle}")
    else:
        if not low <= figures.vref_v <= high:
            misses.append(f"VREF {figures.vref_v:.4f} V lies outside the trim range, "
                          f"{low:.4f} to {high:.4f} V")
        if not bench.CORE_DROP_V[0] <= figures.drop_v <= bench.CORE_DROP_V[1]:
            misses.append(f"{figures.drop_v * 1e3:.1f} mV across the core's R lies outside "
                          f"{bench.CORE_DROP_V[0] * 1e3:g} to {bench.CORE_DROP_V[1] * 1e3:g} mV")

    if phase.event is not None:
        _, figures.peak_v = records.peak(time, vref, phase.event, phase.stop)
        if figures.settled:
            figures.startup_s = records.settling_time(time, vref, figures.vref_v, phase.event,
                                                      phase.stop, TOLERANCE)
            if figures.startup_s is None:
                misses.append("VREF does not stay within 1% of its final value")
            elif figures.startup_s > phase.limit:
                misses.append(f"start-up takes {figures.startup_s * 1e6:.1f} us, more than "
                              f"{phase.limit * 1e6:g} us")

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


def main() -> int:
    started = clock.monotonic()
    trim_range = records.trim_range()
    revision = records.netlist_revision()

    # coarse segments first, since the fine runs of the slow ramp continue from them
    first = [run for corner in CORNERS for case in CASES for run in runs_first(case, corner)]
    first.sort(key=lambda run: (run.step != "coarse", -cost(run)))
    results = dict(zip(((run.corner, run.case, run.step) for run in first),
                       records.run_parallel(simulate, first)))
    second = []
    for corner in CORNERS:
        for case in CASES:
            if case.coarse is not None and results[(corner, case.name, "coarse")].error is None:
                second += runs_continued(case, corner)
    results.update(zip(((run.corner, run.case, run.step) for run in second),
                       records.run_parallel(simulate, second)))
    elapsed = clock.monotonic() - started
    simulated = sum(result.seconds for result in results.values())

    rows, misses = [], []
    for corner in CORNERS:
        for case in CASES:
            finals = {}
            for step in STEPS:
                label = step_label(step)
                where = f"{corner}, {case.about}, {label}"
                result = results.get((corner, case.name, label))
                if case.coarse is not None:
                    coarse = results[(corner, case.name, "coarse")]
                    if coarse.error is not None:
                        misses.append(f"{where}: the coarse segment failed, {coarse.error}")
                        continue
                if result.error is not None:
                    misses.append(f"{where}: ngspice failed, {result.error}")
                    continue
                trace = result.trace
                if case.coarse is not None:
                    trace = joined(coarse.trace, trace, case.coarse)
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

    write(rows, misses, trim_range, revision, elapsed, simulated, len(results))
    print(f"startup_sweep: {len(misses)} misses, {elapsed / 60:.1f} min, written to "
          f"{OUTPUT.relative_to(ROOT)}")
    return 0


def cost(run: Run) -> float:
    case = next(case for case in CASES if case.name == run.case)
    span = case.coarse if run.step == "coarse" else case.stop - (case.coarse or 0)
    step = COARSE_STEP if run.step == "coarse" else float(run.step.split()[0]) * 1e-9
    return span / step


def write(rows, misses, trim_range, revision, elapsed, simulated, count) -> None:
    low, high = trim_range
    lines = [
        f"Written by scripts/startup_sweep.py (make startup-sweep) from ngspice transients of the "
        f"schematic, {revision}.",
        "",
        f"The whole macro runs at code {ladder.NOMINAL_CODE} with the bench stimulus: VDD through "
        "1 ohm, each TRIM pin following the supply through 1 kohm, 10 pF and the gate of a 10/1 "
        "nfet_g5v0d10v5 on VREF. A second 10/1 NMOS on VCORE, off in every run but the pull-down, "
        "takes VCORE to ground for 1 us (gate edges of 0.1 us) once the part has settled. Each "
        "corner keeps its process, passives and temperature, and the case sets the supply.",
        "",
        "Every case runs twice, at a maximum step of 10 ns and of 5 ns (the fourth argument of "
        f"tran). A phase is settled when VREF and VCORE each move at most {SETTLED_V * 1e3:g} mV "
        f"peak-to-peak over the last {WINDOW * 1e6:g} us before its end. That window starts where "
        "the start-up row's 200 us ends. The final VREF is the mean over the window and must lie "
        f"in the trim range of benches/codes.spice ({low:.5f} to {high:.5f} V), the drop across "
        f"the core's R must lie in the window of the trimmed benches "
        f"({bench.CORE_DROP_V[0] * 1e3:g} to {bench.CORE_DROP_V[1] * 1e3:g} mV), and the two "
        f"steps must agree on the final VREF within {SETTLED_V * 1e3:g} mV. The start-up time "
        "counts from the start of the ramp, the start of the supply's return after a dip, or the "
        "release of the pull-down, to the point after which VREF stays within 1% of its final "
        "value. The peak is the highest VREF in the same span.",
        "",
        "The pull-down phase must settle within 90 us of the release and return to the operating "
        "point of the start-up. A dip starts from the operating point at 3.6 V, falls in 1 us, "
        "stays low for 50 us and rises back in 10 us, and must return to the operating point "
        "held before it. The 1 ms ramp is simulated whole at both steps. The 10 ms ramp is too "
        f"long for that, so it runs at a {COARSE_STEP * 1e6:g} us maximum step to the end of the "
        "ramp, and both fine runs continue for 50 us from its last state (every node voltage, "
        "written by ngspice's wrnodev and read back as .ic) with the supply held at 3.6 V. Its "
        "start-up time and peak therefore come from the coarse step, which can hide a limit "
        "cycle, and only the final state is checked at 10 ns and 5 ns. A slow ramp must bring "
        "VREF within 1% of its final value by the start of the settled window, 20 us after the "
        "end of the ramp.",
        "",
        "Results",
        "-------",
        "",
    ]
    header = (f"{'corner':10} {'case':40} {'step':5} {'phase':15} {'VREF (V)':>9} "
              f"{'p-p (mV)':>9} {'VCORE p-p':>10} {'ID*R (mV)':>9} {'start-up':>9} "
              f"{'peak (V)':>8} {'overshoot':>9}  result")
    lines += [header, "-" * len(header)]
    for corner, case, step, figures, clean in rows:
        overshoot = None
        if figures.peak_v is not None and figures.settled:
            overshoot = records.overshoot_pct(figures.peak_v, figures.vref_v)
        lines.append(
            f"{corner:10} {case.about[:40]:40} {step:5} {figures.phase.label:15} "
            f"{figures.vref_v:9.5f} {figures.vref_pp_v * 1e3:9.4g} "
            f"{figures.vcore_pp_v * 1e3:10.4g} {figures.drop_v * 1e3:9.2f} "
            f"{number(figures.startup_s, 1e6, 1):>9} {number(figures.peak_v, 1, 3):>8} "
            f"{number(overshoot, 1, 1):>9}  {'pass' if clean else 'MISS'}")
    lines += ["", "Start-up and recovery times are in us, overshoot in percent of the final VREF.",
              "", "Misses", "------", ""]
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
    lines.append(f"{len(misses)} misses in {len(rows)} phases of {count} runs.")
    lines.append(f"Run time {elapsed / 60:.1f} min on {records.WORKERS} ngspice processes "
                 f"({simulated / 60:.1f} min of ngspice runs).")
    OUTPUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
