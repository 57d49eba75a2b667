"""Trimmed benches of ostrimref: deck text, the production trim and the figures after it."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ostrimref import kit, ladder, measure, spice
from ostrimref.trim import TRIM_TEMP_C, TRIM_VDD_V, TrimResult, pick_code

ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = ROOT / "spice" / "ostrimref.spice"

# production trim condition, the procedure's own
TRIM_TEMP = TRIM_TEMP_C
TRIM_VDD = TRIM_VDD_V

# supply ramp, the late window that VREF is averaged over and the maximum step
# A step of 0.1 us or more once hid a limit cycle of the start-up leg with the
# core. At 20 ns the start-up is resolved, and halving it changes nothing. The lockout
# lets go only above about 2.2 V, so a part takes up to about 120 us to start (sf,
# -40 C, 2.5 V), and the window sits from 250 to 300 us.
RAMP = 10e-6
STOP = 300e-6
WINDOW_START = 250e-6
MAX_STEP = 20e-9

# sweeps
TEMPERATURES = tuple(range(-40, 126, 5))
SUPPLIES = tuple(round(2.5 + 0.25 * step, 2) for step in range(13))
PSRR_FREQUENCY = 10e3
PSRR_SWEEP_HZ = (10.0, 10e6)
PSRR_POINTS_PER_DECADE = 10
NOISE_SWEEP_HZ = (0.1, 100e3)
NOISE_POINTS_PER_DECADE = 20

# limits of a started part
VREF_TOLERANCE = 0.10
CORE_DROP_V = (0.04, 0.25)
SETTLED_V = 0.5e-3
OP_AGREEMENT_V = 1e-3

# A sweep takes its points from operating points, each held against a started part at the
# ends and the middle of the sweep. A transient of the extracted core costs about 30 s.
SWEEP_AGREEMENT_V = 0.1e-3

# operating point from a power-up
# The hold and the start-up leg latch, so Newton's method from zero volts either fails or
# lands in a state the part never reaches, and ngspice's own fallback transient of 10 us
# stops before the core has started. Every operating point of the whole macro is therefore
# taken at the end of a 200 us pseudo-transient after a supply step. optran's supply ramp is
# left off: with it, ngspice 45 ended the power-up with an ideal current source at 15% of
# its value. optran keeps the state of its last step with no Newton step after it, and the
# trapezoidal rule leaves the kit's body-resistor nodes ringing there, so the power-up
# integrates with Gear's method. VREF then agrees with a converged Newton solution within
# 2 uV where one exists.
OPERATING_POINT = "option method=gear\noptran 0 0 0 200n 200u 0"


class BenchError(RuntimeError):
    """A run gave no figure that can be trusted."""


@dataclass(frozen=True)
class Setup:
    """Where and with what the decks run: a corner's model header, the cells and a folder."""
    header: str
    netlist: str
    folder: Path


@dataclass(frozen=True)
class Point:
    code: int
    temp: float
    vdd: float
    vref_v: float
    core_drop_v: float
    settle_v: float = 0.0


@dataclass(frozen=True)
class Trim:
    untrimmed: Point
    result: TrimResult

    @property
    def code(self) -> int:
        return self.result.code


@dataclass(frozen=True)
class Outcome:
    figures: dict
    trim: Trim
    points: tuple = ()


def signoff_setting(name: str) -> str:
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set; this bench runs under signoff")
    return value


def signoff_number(name: str) -> float:
    word = signoff_setting(name)
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{name} = {word!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {word!r} is not finite")
    return value


def signoff_file(name: str) -> Path:
    path = Path(signoff_setting(name))
    if not path.is_file():
        raise BenchError(f"signoff gave {name} = {path}, which does not exist")
    return path


def signoff_netlist(cells) -> str:
    """Include lines for the leaves that signoff wrote and for the top cell."""
    return f".include {Path(cells).resolve()}\n.include {TOP_CELL}\n"


def trim_levels(code: int) -> tuple:
    """Level of TRIM0 to TRIM5 for a code, 1 for a pin tied to the supply."""
    return tuple(int(ladder.segment_shorted(code, bit)) for bit in range(ladder.CODE_BITS))


def retarget(header: str, temp: float, vdd: float) -> str:
    """The header with its one .temp and one .param vdd line set to this condition."""
    lines = header.splitlines()
    temps = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.I)]
    supplies = [index for index, line in enumerate(lines)
                if re.match(r"\s*\.param\s+vdd\s*=\s*\S+\s*$", line, re.I)]
    if len(temps) != 1 or len(supplies) != 1:
        raise BenchError("the model header must hold exactly one .temp line and one "
                         f".param vdd line, found {len(temps)} and {len(supplies)}")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def _circuit(setup: Setup, code: int, temp: float, vdd: float, source: str, what: str) -> str:
    trims = []
    for bit, level in enumerate(trim_levels(code)):
        trims.append(f"etrim{bit} trim{bit}_drive 0 vsup 0 {level}")
    for bit in range(ladder.CODE_BITS):
        trims.append(f"rtrim{bit} trim{bit}_drive t{bit} 1k")
    trim_text = "\n".join(trims)
    return f"""* ostrimref {what} at code {code}, {temp:g} C, {vdd:g} V
{retarget(setup.header, temp, vdd)}
{setup.netlist}
* supply and trim pins, code {code}, following the supply source
{source}
rsupply vsup vdd_pin 1
{trim_text}

xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref

* load: 10 pF and the next stage's gate
cload vref 0 10p
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
"""


def transient_deck(setup: Setup, code: int, temp: float, vdd: float) -> str:
    """VREF of a part powered up by a real supply ramp, averaged over a late window."""
    circuit = _circuit(setup, code, temp, vdd, f"vsupply vsup 0 pwl(0 0 {RAMP:g} {{vdd}})",
                       "VREF after a supply ramp")
    return circuit + f"""
.control
save v(vref) v(xdut.a) v(xdut.b)
tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}
let core_drop = v(xdut.a) - v(xdut.b)
meas tran vref_late avg v(vref) from={WINDOW_START:g} to={STOP:g}
meas tran vref_high max v(vref) from={WINDOW_START:g} to={STOP:g}
meas tran vref_low min v(vref) from={WINDOW_START:g} to={STOP:g}
meas tran drop_late avg core_drop from={WINDOW_START:g} to={STOP:g}
let vref_v = vref_late
let settle_v = vref_high - vref_low
let core_drop_v = drop_late
print vref_v settle_v core_drop_v
.endc
.end
"""


def ac_deck(setup: Setup, code: int, temp: float, vdd: float,
            frequency: float = PSRR_FREQUENCY) -> str:
    """Operating point, then supply ripple at one frequency, as real and imaginary parts."""
    circuit = _circuit(setup, code, temp, vdd, "vsupply vsup 0 dc {vdd} ac 1",
                       f"supply ripple at {frequency:g} Hz")
    return circuit + f"""
.control
save v(vref) v(vdd_pin) v(xdut.vtap) v(xdut.a) v(xdut.b)
{OPERATING_POINT}
op
let op_vref_v = v(vref)
let op_core_drop_v = v(xdut.a) - v(xdut.b)
print op_vref_v op_core_drop_v
{OPERATING_POINT}
ac lin 1 {frequency:g} {frequency:g}
let vref_re = real(v(vref))
let vref_im = imag(v(vref))
let vtap_re = real(v(xdut.vtap))
let vtap_im = imag(v(xdut.vtap))
let vdd_re = real(v(vdd_pin))
let vdd_im = imag(v(vdd_pin))
print vref_re vref_im vtap_re vtap_im vdd_re vdd_im
.endc
.end
"""


def ac_sweep_deck(setup: Setup, code: int, temp: float, vdd: float, table: str,
                  start: float = PSRR_SWEEP_HZ[0], stop: float = PSRR_SWEEP_HZ[1],
                  points: int = PSRR_POINTS_PER_DECADE) -> str:
    """Operating point, then supply ripple swept by decades, written as a table of real and
    imaginary parts of VREF and of the supply pin."""
    if not 0 < start < stop or points < 1:
        raise BenchError(f"AC sweep from {start:g} to {stop:g} Hz at {points} points a decade "
                         "is empty")
    circuit = _circuit(setup, code, temp, vdd, "vsupply vsup 0 dc {vdd} ac 1",
                       f"supply ripple from {start:g} to {stop:g} Hz")
    return circuit + f"""
.control
set wr_singlescale
save v(vref) v(vdd_pin) v(xdut.a) v(xdut.b)
{OPERATING_POINT}
op
let op_vref_v = v(vref)
let op_core_drop_v = v(xdut.a) - v(xdut.b)
print op_vref_v op_core_drop_v
{OPERATING_POINT}
ac dec {points} {start:g} {stop:g}
let vref_re = real(v(vref))
let vref_im = imag(v(vref))
let vdd_re = real(v(vdd_pin))
let vdd_im = imag(v(vdd_pin))
wrdata {table} vref_re vref_im vdd_re vdd_im
.endc
.end
"""


def noise_deck(setup: Setup, code: int, temp: float, vdd: float, spectrum: str, breakdown: str,
               start: float, stop: float, points: int) -> str:
    """Operating point, then the output noise of VREF swept by decades. The spectrum goes to a
    table and the integrated noise of every source to a breakdown file."""
    if not 0 < start < stop or points < 1:
        raise BenchError(f"noise sweep from {start:g} to {stop:g} Hz at {points} points a decade "
                         "is empty")
    circuit = _circuit(setup, code, temp, vdd, "vsupply vsup 0 dc {vdd} ac 1",
                       f"output noise from {start:g} to {stop:g} Hz")
    return circuit + f"""
* KLU breaks .noise, so this deck takes the sparse solver
.options sparse

.control
set wr_singlescale
{OPERATING_POINT}
op
let op_vref_v = v(vref)
let op_core_drop_v = v(xdut.a) - v(xdut.b)
print op_vref_v op_core_drop_v
{OPERATING_POINT}
noise v(vref) vsupply dec {points} {start:g} {stop:g} 1
setplot noise1
wrdata {spectrum} onoise_spectrum
setplot noise2
print all > {breakdown}
.endc
.end
"""


def op_deck(setup: Setup, code: int, temp: float, vdd: float) -> str:
    """Operating point of the part at a DC supply."""
    circuit = _circuit(setup, code, temp, vdd, "vsupply vsup 0 dc {vdd}", "operating point")
    return circuit + f"""
.control
save v(vref) v(xdut.a) v(xdut.b)
{OPERATING_POINT}
op
let op_vref_v = v(vref)
let op_core_drop_v = v(xdut.a) - v(xdut.b)
print op_vref_v op_core_drop_v
.endc
.end
"""


def check_point(point: Point, what: str) -> None:
    """Raise unless the point is a started part settled near 1.2 V with its core current flowing."""
    where = f"{what} at code {point.code}, {point.temp:g} C, {point.vdd:g} V"
    low = ladder.TARGET_VREF * (1 - VREF_TOLERANCE)
    high = ladder.TARGET_VREF * (1 + VREF_TOLERANCE)
    if not low <= point.vref_v <= high:
        raise BenchError(f"{where}: VREF {point.vref_v:.4f} V lies outside {low:.3f} to "
                         f"{high:.3f} V, so the part did not start or lost regulation")
    if not CORE_DROP_V[0] <= point.core_drop_v <= CORE_DROP_V[1]:
        raise BenchError(f"{where}: {point.core_drop_v * 1e3:.1f} mV across the core's R lies "
                         f"outside {CORE_DROP_V[0] * 1e3:g} to {CORE_DROP_V[1] * 1e3:g} mV, "
                         "so the core current is not flowing as designed")
    if not 0 <= point.settle_v <= SETTLED_V:
        raise BenchError(f"{where}: VREF moved {point.settle_v * 1e3:.3f} mV over the late "
                         f"window, more than {SETTLED_V * 1e3:g} mV, so it has not settled")


def _prepare(folder: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)


def _label(value: float) -> str:
    return f"{value:g}".replace("-", "m")


def transient_point(setup: Setup, code: int, temp: float, vdd: float, name: str) -> Point:
    _prepare(setup.folder)
    log = spice.run(transient_deck(setup, code, temp, vdd), setup.folder, name)
    values = spice.read_values(log, ("vref_v", "settle_v", "core_drop_v"))
    point = Point(code=code, temp=temp, vdd=vdd, **values)
    check_point(point, name)
    return point


def op_point(setup: Setup, code: int, temp: float, vdd: float, name: str) -> Point:
    _prepare(setup.folder)
    log = spice.run(op_deck(setup, code, temp, vdd), setup.folder, name)
    values = spice.read_values(log, ("op_vref_v", "op_core_drop_v"))
    point = Point(code=code, temp=temp, vdd=vdd, vref_v=values["op_vref_v"],
                  core_drop_v=values["op_core_drop_v"])
    check_point(point, name)
    return point


def check_started(points, started, what: str) -> None:
    """Raise unless each started part has an operating point of the sweep that agrees with it."""
    for part in started:
        match = [point for point in points if (point.temp, point.vdd) == (part.temp, part.vdd)]
        if len(match) != 1:
            raise BenchError(f"{what}: the sweep holds no single point at {part.temp:g} C, "
                             f"{part.vdd:g} V to hold against the started part")
        moved = match[0].vref_v - part.vref_v
        if abs(moved) > SWEEP_AGREEMENT_V:
            raise BenchError(f"{what}: the operating point at {part.temp:g} C, {part.vdd:g} V has "
                             f"VREF {moved * 1e3:+.3f} mV from the part started by a supply ramp, "
                             f"more than {SWEEP_AGREEMENT_V * 1e3:g} mV, so it is not the "
                             "started state")


def _ends_and_middle(values) -> tuple:
    values = tuple(values)
    if len(values) < 2:
        raise BenchError(f"a sweep needs at least two points, got {len(values)}")
    return tuple(dict.fromkeys((values[0], values[len(values) // 2], values[-1])))


def trim(setup: Setup) -> Trim:
    """Measure the part at code_nominal at 27 C and 3.6 V and pick its code, as production does."""
    untrimmed = transient_point(setup, ladder.NOMINAL_CODE, TRIM_TEMP, TRIM_VDD, "trim")
    return Trim(untrimmed=untrimmed, result=pick_code(untrimmed.vref_v, ladder.NOMINAL_CODE))


def _finite(figures: dict) -> dict:
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
    return figures


def accuracy(setup: Setup) -> Outcome:
    trimmed = trim(setup)
    point = transient_point(setup, trimmed.code, TRIM_TEMP, TRIM_VDD, "accuracy")
    figures = {"vref_v": point.vref_v, "code": trimmed.code,
               "vref_untrimmed_v": trimmed.untrimmed.vref_v}
    return Outcome(_finite(figures), trimmed, (point,))


def tempco(setup: Setup, vdd: float, temperatures=TEMPERATURES) -> Outcome:
    trimmed = trim(setup)
    started = tuple(transient_point(setup, trimmed.code, temp, vdd, f"tempco_started_{_label(temp)}")
                    for temp in _ends_and_middle(temperatures))
    points = tuple(op_point(setup, trimmed.code, temp, vdd, f"tempco_{_label(temp)}")
                   for temp in temperatures)
    check_started(points, started, "tempco")
    figures = {"tempco_ppm": measure.box_tempco_ppm([point.temp for point in points],
                                                    [point.vref_v for point in points])}
    return Outcome(_finite(figures), trimmed, points)


def line(setup: Setup, temp: float, supplies=SUPPLIES) -> Outcome:
    trimmed = trim(setup)
    started = tuple(transient_point(setup, trimmed.code, temp, vdd, f"line_started_{_label(vdd)}")
                    for vdd in _ends_and_middle(supplies))
    points = tuple(op_point(setup, trimmed.code, temp, vdd, f"line_{_label(vdd)}")
                   for vdd in supplies)
    check_started(points, started, "line")
    figures = {"line_mv_per_v": measure.line_regulation_mv_per_v(
        [point.vdd for point in points], [point.vref_v for point in points])}
    return Outcome(_finite(figures), trimmed, points)


def psrr_split(vref: complex, vtap: complex, vdd: complex, gain: float) -> dict:
    """PSRR of the output and of its two parts, the core's ripple through G and the rest."""
    if vdd == 0:
        raise ValueError("PSRR: no ripple on the supply")
    output = vref / vdd
    core = gain * vtap / vdd
    return {"psrr_10k_db": measure.psrr_db(output),
            "psrr_core_10k_db": measure.psrr_db(core),
            "psrr_amp_10k_db": measure.psrr_db(output - core)}


def _operating_point(values: dict, started: Point, what: str) -> Point:
    """The AC run's operating point, refused unless it is the started state."""
    operating = Point(code=started.code, temp=started.temp, vdd=started.vdd,
                      vref_v=values["op_vref_v"], core_drop_v=values["op_core_drop_v"])
    check_point(operating, f"{what} operating point")
    if abs(operating.vref_v - started.vref_v) > OP_AGREEMENT_V:
        raise BenchError(f"{what}: the AC operating point has VREF {operating.vref_v:.5f} V "
                         f"against {started.vref_v:.5f} V after the supply ramp, so it is not "
                         "the started state")
    return operating


def psrr(setup: Setup, temp: float, vdd: float) -> Outcome:
    trimmed = trim(setup)

    # A started part first, so the AC operating point can be held against it
    started = transient_point(setup, trimmed.code, temp, vdd, "psrr_started")

    log = spice.run(ac_deck(setup, trimmed.code, temp, vdd), setup.folder, "psrr")
    names = ("op_vref_v", "op_core_drop_v", "vref_re", "vref_im", "vtap_re", "vtap_im",
             "vdd_re", "vdd_im")
    values = spice.read_values(log, names)
    operating = _operating_point(values, started, "psrr")

    figures = psrr_split(complex(values["vref_re"], values["vref_im"]),
                         complex(values["vtap_re"], values["vtap_im"]),
                         complex(values["vdd_re"], values["vdd_im"]),
                         ladder.gain(trimmed.code))
    return Outcome(_finite(figures), trimmed, (started, operating))


@dataclass(frozen=True)
class PsrrCurve:
    trim: Trim
    frequency_hz: tuple
    psrr_db: tuple


def psrr_sweep(setup: Setup, temp: float, vdd: float, start: float = PSRR_SWEEP_HZ[0],
               stop: float = PSRR_SWEEP_HZ[1], points: int = PSRR_POINTS_PER_DECADE) -> PsrrCurve:
    """PSRR against frequency after trim, from the same started state as the psrr bench."""
    trimmed = trim(setup)
    started = transient_point(setup, trimmed.code, temp, vdd, "psrr_started")

    table = "psrr_sweep.txt"
    stale = setup.folder / table
    if stale.exists():
        stale.unlink()
    log = spice.run(ac_sweep_deck(setup, trimmed.code, temp, vdd, table, start, stop, points),
                    setup.folder, "psrr_sweep")
    _operating_point(spice.read_values(log, ("op_vref_v", "op_core_drop_v")), started,
                     "psrr sweep")

    frequency, vref_re, vref_im, vdd_re, vdd_im = spice.read_table(stale, 5)
    curve = measure.psrr_curve_db(frequency, vref_re, vref_im, vdd_re, vdd_im)
    return PsrrCurve(trim=trimmed, frequency_hz=tuple(frequency), psrr_db=tuple(curve))


@dataclass(frozen=True)
class NoiseRun:
    started: Point
    frequency_hz: tuple
    density: tuple
    breakdown: str


def noise_sweep(setup: Setup, code: int, temp: float, vdd: float, start: float = NOISE_SWEEP_HZ[0],
                stop: float = NOISE_SWEEP_HZ[1], points: int = NOISE_POINTS_PER_DECADE) -> NoiseRun:
    """Output noise density of VREF at one code, from the same started state as the AC benches."""
    started = transient_point(setup, code, temp, vdd, "noise_started")

    spectrum = setup.folder / "noise_spectrum.txt"
    breakdown = setup.folder / "noise_breakdown.txt"
    for stale in (spectrum, breakdown):
        if stale.exists():
            stale.unlink()
    deck = noise_deck(setup, code, temp, vdd, spectrum.name, breakdown.name, start, stop, points)
    log = spice.run(deck, setup.folder, "noise")
    if "using sparse" not in log.lower():
        raise BenchError("the noise run did not report the sparse solver, and KLU breaks .noise")
    _operating_point(spice.read_values(log, ("op_vref_v", "op_core_drop_v")), started, "noise")

    frequency, density = spice.read_table(spectrum, 2)
    if not breakdown.is_file():
        raise BenchError(f"ngspice wrote no noise breakdown {breakdown}")
    return NoiseRun(started=started, frequency_hz=tuple(frequency), density=tuple(density),
                    breakdown=breakdown.read_text())
