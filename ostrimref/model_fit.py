"""Coefficients of the Verilog-A model (model/ostrimref.va), fitted from runs of its blocks."""

import math
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

from ostrimref import core, fit, ladder, spice
from ostrimref.bench import CORE_DROP_V, OPERATING_POINT, BenchError, Setup

KELVIN = 273.15
TREF_C = 27.0
VNOM = 3.6
MODEL_TYPE = "ostrimref_va"

# fit grid
FIT_TEMPERATURES = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125)
FIT_SUPPLIES = (2.5, 3.0, 3.6, 4.2, 4.8, 5.5)
LADDER_CODES = (0, 1, 2, 4, 8, 16, 32, 41, 62, 63)
AMPLIFIER_CODE = ladder.NOMINAL_CODE

# core alone: supply plateaus after the start, and the load on ibias
# Each plateau holds 20 us after a 5 us ramp. The core settles in a few us, and the
# value 5 us before the end of a plateau must agree with the end.
START_US = 40.0
RAMP_US = 5.0
PLATEAU_US = 40.0
SETTLE_CHECK_US = 5.0
SETTLED_V = 5e-6
CORE_STEP_US = 0.5
IBIAS_LOAD_V = 1.55

# The core is started from this state at every temperature: pgate well below the
# supply pushes more current than the operating point needs, so the core settles
# from above and never into the zero-current state.
START_PGATE_BELOW_VDD = 1.5
START_VCORE = 1.15

# nodes that decide which operating point the core alone finds
CORE_STATE_NODES = ("vcore", "vtap", "pgate", "a", "b", "xcore.m3d", "xcore.m3e",
                    "xcore.pcas", "xcore.hi2", "xcore.hi1", "xcore.x0", "xcore.x1", "xcore.x4")
CORE_AC_AGREEMENT_V = 0.1e-3

# the tap's Thevenin resistance, in the core's resistor units
TAP_SOURCE_UNITS = round(core.TAP_TOP_UNITS * core.TAP_BOTTOM_UNITS
                         / (core.TAP_TOP_UNITS + core.TAP_BOTTOM_UNITS))

# supply ripple
AC_START_HZ = 100.0
AC_STOP_HZ = 10e6
AC_POINTS_PER_DECADE = 10
RIPPLE_FIT_HZ = (1e3, 1e6)


@dataclass(frozen=True)
class Parameters:
    """Parameters of ostrimref_va, with the same names."""
    core_a: float
    core_b: float
    core_c: float
    tap: float
    vos_0: float = 0.0
    vos_1: float = 0.0
    vos_2: float = 0.0
    line_01: float = 0.0
    line_02: float = 0.0
    line_11: float = 0.0
    line_12: float = 0.0
    line_21: float = 0.0
    line_22: float = 0.0
    ripple_gain: float = 0.0
    ripple_pole_hz: float = 1e4
    ron_units: float = ladder.RON_OHM / ladder.UNIT_OHM
    ron_1: float = 0.0
    ron_2: float = 0.0
    ron_v: float = 0.0
    top_units: float = float(ladder.TOP_UNITS)
    fixed_units: float = float(ladder.FIXED_UNITS)
    segment0_units: float = float(ladder.SEGMENT_UNITS[0])
    segment1_units: float = float(ladder.SEGMENT_UNITS[1])
    segment2_units: float = float(ladder.SEGMENT_UNITS[2])
    segment3_units: float = float(ladder.SEGMENT_UNITS[3])
    segment4_units: float = float(ladder.SEGMENT_UNITS[4])
    segment5_units: float = float(ladder.SEGMENT_UNITS[5])
    tref: float = TREF_C + KELVIN
    vnom: float = VNOM

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"model parameter {item.name} = {value!r} is not a finite number")
        if self.ripple_pole_hz <= 0 or self.tref <= 0 or self.vnom <= 0 or not 0 < self.tap < 1:
            raise ValueError("model parameters: the pole, tref and vnom must be positive and the tap "
                             "between 0 and 1")

    def segments(self) -> tuple:
        return tuple(getattr(self, f"segment{bit}_units") for bit in range(ladder.CODE_BITS))

    def gain(self, code: int, temp_c: float, vdd: float) -> float:
        """The trim law with the switches' on-resistance, as the model computes it."""
        dt, dv = temp_c + KELVIN - self.tref, vdd - self.vnom
        ron = self.ron_units * (1 + self.ron_1 * dt + self.ron_2 * dt * dt + self.ron_v * dv)
        bits = [int(ladder.segment_shorted(code, bit)) for bit in range(ladder.CODE_BITS)]
        bottom = (self.fixed_units + sum(units * (1 - bit) for units, bit in zip(self.segments(), bits))
                  + ron * sum(bits))
        return 1 + self.top_units / bottom

    def vcore(self, temp_c: float) -> float:
        kelvin = temp_c + KELVIN
        return self.core_a + self.core_b * kelvin + self.core_c * kelvin * math.log(kelvin)

    def offset(self, temp_c: float) -> float:
        dt = temp_c + KELVIN - self.tref
        return self.vos_0 + self.vos_1 * dt + self.vos_2 * dt * dt

    def line(self, temp_c: float, vdd: float) -> float:
        dt, dv = temp_c + KELVIN - self.tref, vdd - self.vnom
        first = self.line_01 + self.line_11 * dt + self.line_21 * dt * dt
        second = self.line_02 + self.line_12 * dt + self.line_22 * dt * dt
        return first * dv + second * dv * dv

    def vref(self, code: int, temp_c: float, vdd: float) -> float:
        """DC output of the model."""
        return self.gain(code, temp_c, vdd) * (self.tap * self.vcore(temp_c) + self.offset(temp_c)
                                               + self.line(temp_c, vdd))

    def card(self, name: str) -> str:
        """A .model line for ngspice, with every parameter given."""
        values = " ".join(f"{key}={value:.12g}" for key, value in asdict(self).items())
        return f".model {name} {MODEL_TYPE} {values}"


# fits

def _grid(temp_c, vdd, values, what: str):
    try:
        arrays = [np.asarray(item, dtype=float) for item in (temp_c, vdd, values)]
    except (TypeError, ValueError):
        raise ValueError(f"{what}: temperatures, supplies or values are not numbers") from None
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise ValueError(f"{what}: temperatures, supplies and values must be 1-D arrays of one length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError(f"{what}: a temperature, supply or value is not finite")
    return arrays


def fit_core(temp_c, vcore, vtap):
    """A, B, C of VCORE(T) at the nominal supply, the tap ratio and the fit's rms residual."""
    temp_c = np.asarray(temp_c, dtype=float)
    vtap = np.asarray(vtap, dtype=float)
    (a, b, c), rms = fit.fit(temp_c, vcore)
    vcore = np.asarray(vcore, dtype=float)
    if vtap.shape != vcore.shape or not np.all(np.isfinite(vtap)) or np.any(vcore <= 0):
        raise ValueError("core fit: VTAP must match VCORE point for point, and VCORE be positive")
    return (a, b, c), float(np.mean(vtap / vcore)), rms


def fit_offset(temp_c, vos):
    """vos_0, vos_1, vos_2 of the offset in powers of (T - 27 C), and the rms residual."""
    temp_c, _, vos = _grid(temp_c, temp_c, vos, "offset fit")
    if np.unique(temp_c).size < 3:
        raise ValueError("offset fit: a quadratic needs three temperatures")
    dt = temp_c - TREF_C
    basis = np.column_stack([np.ones_like(dt), dt, dt * dt])
    coefficients, *_ = np.linalg.lstsq(basis, vos, rcond=None)
    residual = vos - basis @ coefficients
    return tuple(float(value) for value in coefficients), float(np.sqrt(np.mean(residual ** 2)))


LINE_TERMS = ("line_01", "line_02", "line_11", "line_12", "line_21", "line_22")


def fit_line(temp_c, vdd, shift):
    """The supply term's coefficients, by name, from the input-referred shift against VNOM.

    The shift is quadratic in (VDD - VNOM) at each temperature, and each of its two
    coefficients is quadratic in (T - 27 C). It is zero at VNOM by construction.
    """
    temp_c, vdd, shift = _grid(temp_c, vdd, shift, "supply fit")
    if np.unique(temp_c).size < 3 or np.unique(vdd).size < 3:
        raise ValueError("supply fit: needs three temperatures and three supplies")
    dt, dv = temp_c - TREF_C, vdd - VNOM
    basis = np.column_stack([dv, dv * dv, dt * dv, dt * dv * dv, dt * dt * dv, dt * dt * dv * dv])
    coefficients, *_ = np.linalg.lstsq(basis, shift, rcond=None)
    residual = shift - basis @ coefficients
    return (dict(zip(LINE_TERMS, (float(value) for value in coefficients))),
            float(np.max(np.abs(residual))))


def ron_from_gain(code: int, gain: float) -> float:
    """On-resistance of one switch, in units, that makes the law give this gain."""
    switches = bin(code).count("1")
    if switches == 0:
        raise ValueError(f"code {code} has no switch on, so its gain says nothing of Ron")
    if not math.isfinite(gain) or gain <= 1:
        raise ValueError(f"gain {gain!r} at code {code} is not above 1")
    open_units = sum(units for bit, units in enumerate(ladder.SEGMENT_UNITS)
                     if not ladder.segment_shorted(code, bit))
    return (ladder.TOP_UNITS / (gain - 1) - ladder.FIXED_UNITS - open_units) / switches


def fit_ron(codes, temp_c, vdd, gains):
    """ron_units, ron_1, ron_2 and ron_v from the ladder's gain at codes with a switch on."""
    codes = [int(code) for code in codes]
    temp_c, vdd, gains = _grid(temp_c, vdd, gains, "Ron fit")
    if len(codes) != gains.size:
        raise ValueError("Ron fit: one code for each gain")
    keep = [index for index, code in enumerate(codes) if code != 0]
    if len(keep) < 4:
        raise ValueError("Ron fit: needs at least four gains at codes with a switch on")
    switches = np.array([bin(codes[index]).count("1") for index in keep], dtype=float)
    ron = np.array([ron_from_gain(codes[index], gains[index]) for index in keep])
    dt, dv = temp_c[keep] - TREF_C, vdd[keep] - VNOM

    # weighted by the switch count, because ron is known to 1/switches of the gain's error
    basis = np.column_stack([np.ones_like(dt), dt, dt * dt, dv]) * switches[:, None]
    coefficients, *_ = np.linalg.lstsq(basis, ron * switches, rcond=None)
    base, slope, curve, supply = (float(value) for value in coefficients)
    if base <= 0:
        raise ValueError(f"Ron fit: on-resistance of {base:.4g} units is not positive")
    return {"ron_units": base, "ron_1": slope / base, "ron_2": curve / base, "ron_v": supply / base}


def high_pass(frequency, pole_hz):
    ratio = 1j * np.asarray(frequency, dtype=float) / pole_hz
    return ratio / (1 + ratio)


def fit_ripple(frequency, response, band=RIPPLE_FIT_HZ):
    """ripple_gain and ripple_pole_hz of a one-pole high-pass on top of the lowest-frequency response.

    The fit is weighted by 1/|response|, so every frequency of the band counts alike.
    """
    try:
        frequency = np.asarray(frequency, dtype=float)
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("ripple fit: frequencies or responses are not numbers") from None
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 4:
        raise ValueError("ripple fit: needs at least four frequencies, one response each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("ripple fit: a frequency or response is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("ripple fit: frequencies must be positive and rise")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3 or np.any(np.abs(response[inside]) == 0):
        raise ValueError(f"ripple fit: fewer than three usable points from {band[0]:g} to {band[1]:g} Hz")

    rising = response[inside] - response[0]
    weight = 1 / np.abs(response[inside])
    best = None
    for pole in np.logspace(1, 8, 1401):
        shape = high_pass(frequency[inside], pole) * weight
        gain = float(np.real(np.vdot(shape, rising * weight)) / np.real(np.vdot(shape, shape)))
        cost = float(np.sum(np.abs(rising * weight - gain * shape) ** 2))
        if best is None or cost < best[0]:
            best = (cost, gain, float(pole))
    _, gain, pole = best
    if pole in (10.0, 1e8):
        raise ValueError(f"ripple fit: the pole ran to the end of its search range ({pole:g} Hz)")
    return {"ripple_gain": gain, "ripple_pole_hz": pole}


# block runs

@dataclass(frozen=True)
class CorePoint:
    temp: float
    vdd: float
    vcore: float
    vtap: float
    drop: float
    ibias: float
    settle: float


@dataclass(frozen=True)
class AmplifierPoint:
    temp: float
    vdd: float
    vtap: float
    offset: float
    vref: float


@dataclass(frozen=True)
class LadderPoint:
    code: int
    temp: float
    vdd: float
    gain: float


@dataclass(frozen=True)
class Blocks:
    core: tuple
    amplifier: tuple
    ladder: tuple
    frequency: tuple
    response: tuple


def _label(value: float) -> str:
    return f"{value:g}".replace("-", "m").replace(".", "p")


def _prepare(folder: Path) -> None:
    from ostrimref import kit
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)


def plateaus(supplies=FIT_SUPPLIES):
    """The supply's PWL points and the end time of each plateau, in seconds."""
    points = [(0.0, VNOM), (START_US, VNOM)]
    ends = []
    now = START_US
    for vdd in supplies:
        now += RAMP_US
        points.append((now, vdd))
        now += PLATEAU_US
        points.append((now, vdd))
        ends.append(now)
    return [(time * 1e-6, vdd) for time, vdd in points], [end * 1e-6 for end in ends]


def core_deck(setup: Setup, temperatures=FIT_TEMPERATURES, supplies=FIT_SUPPLIES,
              state_at=None) -> str:
    """The core alone, started from an initial condition at each temperature, over supply plateaus."""
    pwl, ends = plateaus(supplies)
    source = " ".join(f"{time:.6g} {vdd:g}" for time, vdd in pwl)
    stop = ends[-1]
    lines = []
    for temp in temperatures:
        lines += [f"option temp={temp:g}",
                  f"tran {CORE_STEP_US * 1e-6:g} {stop:.6g} 0 {CORE_STEP_US * 1e-6:g}",
                  "let drop = v(a) - v(b)"]
        names = []
        for vdd, end in zip(supplies, ends):
            tag = f"{_label(temp)}_{_label(vdd)}"
            early = end - SETTLE_CHECK_US * 1e-6
            for name, vector, time in (("vcore", "v(vcore)", end), ("early", "v(vcore)", early),
                                       ("vtap", "v(vtap)", end), ("drop", "drop", end),
                                       ("ibias", "i(vbias)", end)):
                lines.append(f"meas tran {name}_{tag} find {vector} at={time:.6g}")
                names.append(f"{name}_{tag}")
            if state_at == (temp, vdd):
                for node in CORE_STATE_NODES:
                    name = "state_" + node.replace(".", "_")
                    lines.append(f"meas tran {name} find v({node}) at={end:.6g}")
                    names.append(name)
        lines += [f"print {name}" for name in names]
        lines.append("destroy all")
    control = "\n".join(lines)
    return f"""* ostrimref_core alone, started from an initial condition
{setup.header}
{setup.netlist}
.option klu

vsupply vdd 0 pwl({source})
vbias ibias 0 dc {IBIAS_LOAD_V}
xcore vdd 0 vcore vtap pgate ibias a b ostrimref_core
.ic v(pgate)={VNOM - START_PGATE_BELOW_VDD:g} v(vcore)={START_VCORE:g}

.control
save v(vcore) v(vtap) v(a) v(b) i(vbias) {' '.join(f'v({node})' for node in CORE_STATE_NODES)}
{control}
.endc
.end
"""


def read_core(log: str, temperatures=FIT_TEMPERATURES, supplies=FIT_SUPPLIES) -> tuple:
    """The core's points, refused unless each sits settled at its own operating point."""
    names = []
    for temp in temperatures:
        for vdd in supplies:
            tag = f"{_label(temp)}_{_label(vdd)}"
            names += [f"{name}_{tag}" for name in ("vcore", "early", "vtap", "drop", "ibias")]
    values = spice.read_values(log, names)
    points = []
    for temp in temperatures:
        for vdd in supplies:
            tag = f"{_label(temp)}_{_label(vdd)}"
            point = CorePoint(temp=float(temp), vdd=float(vdd), vcore=values[f"vcore_{tag}"],
                              vtap=values[f"vtap_{tag}"], drop=values[f"drop_{tag}"],
                              ibias=values[f"ibias_{tag}"],
                              settle=abs(values[f"vcore_{tag}"] - values[f"early_{tag}"]))
            check_core(point)
            points.append(point)
    return tuple(points)


def check_core(point: CorePoint) -> None:
    where = f"core alone at {point.temp:g} C, {point.vdd:g} V"
    if not CORE_DROP_V[0] <= point.drop <= CORE_DROP_V[1]:
        raise BenchError(f"{where}: {point.drop * 1e3:.3f} mV across R lies outside "
                         f"{CORE_DROP_V[0] * 1e3:g} to {CORE_DROP_V[1] * 1e3:g} mV, so the core "
                         "is not at its own operating point")
    if point.settle > SETTLED_V:
        raise BenchError(f"{where}: VCORE moved {point.settle * 1e6:.1f} uV over the last "
                         f"{SETTLE_CHECK_US:g} us of its plateau, more than {SETTLED_V * 1e6:g} uV")
    if not 0 < point.vtap < point.vcore or point.ibias <= 0:
        raise BenchError(f"{where}: VTAP {point.vtap:.4f} V, VCORE {point.vcore:.4f} V and bias "
                         f"{point.ibias:.3g} A are not those of a running core")


def core_ac_deck(setup: Setup, temp: float, vdd: float, state: dict, table: str) -> str:
    """The core alone at one condition, its operating point steered by nodesets, then supply ripple."""
    nodesets = "\n".join(f".nodeset v({node})={state[node]:.9g}" for node in CORE_STATE_NODES)
    return f"""* ostrimref_core alone, supply ripple to VTAP
{setup.header}
{setup.netlist}
.option klu

vsupply vdd 0 dc {vdd:g} ac 1
vbias ibias 0 dc {IBIAS_LOAD_V}
xcore vdd 0 vcore vtap pgate ibias a b ostrimref_core
{nodesets}

.control
option temp={temp:g}
op
let ac_vcore = v(vcore)
let ac_drop = v(a) - v(b)
print ac_vcore ac_drop
ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}
set wr_singlescale
let tap_re = real(v(vtap))
let tap_im = imag(v(vtap))
wrdata {table} tap_re tap_im
.endc
.end
"""


def _trim_sources(code: int, vdd: float, prefix: str = "vtrim") -> str:
    lines = []
    for bit in range(ladder.CODE_BITS):
        level = vdd if ladder.segment_shorted(code, bit) else 0.0
        lines.append(f"{prefix}{bit} trim{bit}_drive 0 dc {level:g}")
        lines.append(f"rtrim{bit} trim{bit}_drive t{bit} 1k")
    return "\n".join(lines)


def _alter_trims(code: int, vdd: float, prefix: str = "vtrim") -> list:
    return [f"alter {prefix}{bit} dc={vdd if ladder.segment_shorted(code, bit) else 0.0:g}"
            for bit in range(ladder.CODE_BITS)]


def tap_source(unit_count: int = TAP_SOURCE_UNITS) -> str:
    """VTAP's source resistance as a string of the core's resistor units, from tapsource to vtap."""
    nodes = ["tapsource"] + [f"tapsource_{index}" for index in range(1, unit_count)] + ["vtap"]
    return "\n".join(f"xrtap_{index} {nodes[index]} {nodes[index + 1]} 0 {core.UNIT_CELL} "
                     f"l={core.UNIT_LENGTH_UM:g}" for index in range(unit_count))


def amplifier_deck(setup: Setup, points, ripple_at=None, tables=("", ""),
                   code: int = AMPLIFIER_CODE) -> str:
    """The amplifier with its ladder, VTAP and the bias current given at each (T, VDD, VTAP, bias).

    Each operating point comes from a power-up (bench.OPERATING_POINT), because the hold's
    lockout latches and a bare operating point can land on the held state.
    """
    first = points[0]
    lines = []
    for index, (temp, vdd, vtap, ibias) in enumerate(points):
        lines += [f"option temp={temp:g}", f"alter vsupply dc={vdd:g}",
                  *_alter_trims(code, vdd), f"alter vtapsource dc={vtap:.9g}",
                  f"alter ibiassource dc={ibias:.9g}", OPERATING_POINT, "op",
                  f"let offset_{index} = v(fb) - v(vtap)", f"let vref_{index} = v(vref)",
                  f"print offset_{index} vref_{index}"]
    if ripple_at is not None:
        temp, vdd, vtap, ibias = ripple_at
        lines += [f"option temp={temp:g}", f"alter vsupply dc={vdd:g}", *_alter_trims(code, vdd),
                  f"alter vtapsource dc={vtap:.9g}", f"alter ibiassource dc={ibias:.9g}",
                  "set wr_singlescale", OPERATING_POINT,
                  f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
                  "let out_re = real(v(vref))", "let out_im = imag(v(vref))",
                  f"wrdata {tables[0]} out_re out_im",
                  "alter vsupply acmag=0", "alter vtapsource acmag=1", OPERATING_POINT,
                  f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
                  "let out_re = real(v(vref))", "let out_im = imag(v(vref))",
                  f"wrdata {tables[1]} out_re out_im"]
    control = "\n".join(lines)
    return f"""* ostrimref_amp with its ladder, VTAP from a source through the tap's resistance
{setup.header}
{setup.netlist}
.option klu

vsupply vsup 0 dc {first[1]:g} ac 1
rsupply vsup vdd 1
vtapsource tapsource 0 dc {first[2]:.9g} ac 0
{tap_source()}
ibiassource 0 ibias dc {first[3]:.9g}
xamp vdd 0 vtap fb vref ibias ostrimref_amp
xladder vref fb 0 t0 t1 t2 t3 t4 t5 ostrimref_ladder
{_trim_sources(code, first[1])}

* load: 10 pF and the next stage's gate
cload vref 0 10p
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
save v(vref) v(fb) v(vtap)
{control}
.endc
.end
"""


def ladder_deck(setup: Setup, points, vref: float = ladder.TARGET_VREF) -> str:
    """The ladder alone, VREF from a source, at each (code, T, VDD)."""
    lines = []
    for index, (code, temp, vdd) in enumerate(points):
        lines += [f"option temp={temp:g}", *_alter_trims(code, vdd), "op",
                  f"let gain_{index} = v(vref) / v(fb)", f"print gain_{index}"]
    control = "\n".join(lines)
    return f"""* ostrimref_ladder alone, gain at codes
{setup.header}
{setup.netlist}
.option klu

vref vref 0 dc {vref:g}
xladder vref fb 0 t0 t1 t2 t3 t4 t5 ostrimref_ladder
{_trim_sources(0, VNOM)}

.control
save v(vref) v(fb)
{control}
.endc
.end
"""


def _response(path: Path):
    frequency, real, imaginary = spice.read_table(path, 3)
    return np.asarray(frequency), np.asarray(real) + 1j * np.asarray(imaginary)


def run_blocks(setup: Setup, temp: float, vdd: float) -> Blocks:
    """The block runs at the corner that setup's header gives; temp and vdd are the corner's own."""
    if temp not in FIT_TEMPERATURES or vdd not in FIT_SUPPLIES:
        raise BenchError(f"the corner's {temp:g} C and {vdd:g} V must lie on the fit grid")
    folder = setup.folder
    _prepare(folder)

    # core alone
    log = spice.run(core_deck(setup, state_at=(temp, vdd)), folder, "model_core")
    core_points = read_core(log)
    state = spice.read_values(log, ["state_" + node.replace(".", "_") for node in CORE_STATE_NODES])
    state = {node: state["state_" + node.replace(".", "_")] for node in CORE_STATE_NODES}

    for stale in ("model_core_ac.txt", "model_amp_supply.txt", "model_amp_tap.txt"):
        if (folder / stale).exists():
            (folder / stale).unlink()
    log = spice.run(core_ac_deck(setup, temp, vdd, state, "model_core_ac.txt"), folder,
                    "model_core_ac")
    operating = spice.read_values(log, ("ac_vcore", "ac_drop"))
    check_core(CorePoint(temp=temp, vdd=vdd, vcore=operating["ac_vcore"], vtap=state["vtap"],
                         drop=operating["ac_drop"], ibias=1.0, settle=0.0))
    if abs(operating["ac_vcore"] - state["vcore"]) > CORE_AC_AGREEMENT_V:
        raise BenchError(f"core alone at {temp:g} C, {vdd:g} V: the AC run's operating point has "
                         f"VCORE {operating['ac_vcore']:.5f} V against {state['vcore']:.5f} V after "
                         "the start, so it is not the core's own operating point")
    frequency, core_tap = _response(folder / "model_core_ac.txt")

    # amplifier with its ladder
    by_condition = {(point.temp, point.vdd): point for point in core_points}
    inputs = [(point.temp, point.vdd, point.vtap, point.ibias) for point in core_points]
    corner = by_condition[(float(temp), float(vdd))]
    log = spice.run(amplifier_deck(setup, inputs, (temp, vdd, corner.vtap, corner.ibias),
                                   ("model_amp_supply.txt", "model_amp_tap.txt")),
                    folder, "model_amp")
    names = [f"{kind}_{index}" for index in range(len(inputs)) for kind in ("offset", "vref")]
    values = spice.read_values(log, names)
    amplifier_points = []
    for index, (point_temp, point_vdd, vtap, _) in enumerate(inputs):
        point = AmplifierPoint(temp=point_temp, vdd=point_vdd, vtap=vtap,
                               offset=values[f"offset_{index}"], vref=values[f"vref_{index}"])
        expected = ladder.gain(AMPLIFIER_CODE) * vtap
        if abs(point.vref / expected - 1) > 0.02 or abs(point.offset) > 0.02:
            raise BenchError(f"amplifier at {point_temp:g} C, {point_vdd:g} V: VREF {point.vref:.4f} V "
                             f"against {expected:.4f} V from VTAP, so it is not regulating")
        amplifier_points.append(point)
    amp_frequency, amp_supply = _response(folder / "model_amp_supply.txt")
    tap_frequency, amp_tap = _response(folder / "model_amp_tap.txt")
    if not (np.array_equal(frequency, amp_frequency) and np.array_equal(frequency, tap_frequency)):
        raise BenchError("the core's and the amplifier's AC sweeps do not share their frequencies")

    # ladder alone
    conditions = [(code, float(point_temp), float(point_vdd)) for point_temp in FIT_TEMPERATURES
                  for point_vdd in sorted({VNOM, float(vdd)}) for code in LADDER_CODES]
    log = spice.run(ladder_deck(setup, conditions), folder, "model_ladder")
    gains = spice.read_values(log, [f"gain_{index}" for index in range(len(conditions))])
    ladder_points = tuple(LadderPoint(code=code, temp=point_temp, vdd=point_vdd,
                                      gain=gains[f"gain_{index}"])
                          for index, (code, point_temp, point_vdd) in enumerate(conditions))

    # The core's ripple reaches VREF through the amplifier's own gain from VTAP.
    response = core_tap * amp_tap + amp_supply
    return Blocks(core=core_points, amplifier=tuple(amplifier_points), ladder=ladder_points,
                  frequency=tuple(frequency), response=tuple(response))


@dataclass(frozen=True)
class Fit:
    parameters: Parameters
    core_rms_v: float
    offset_rms_v: float
    line_worst_v: float
    law_worst_pct: float


def fit_blocks(blocks: Blocks) -> Fit:
    """Model parameters from the block runs."""
    nominal = [point for point in blocks.core if point.vdd == VNOM]
    (a, b, c), tap, core_rms = fit_core([point.temp for point in nominal],
                                        [point.vcore for point in nominal],
                                        [point.vtap for point in nominal])

    nominal_amp = [point for point in blocks.amplifier if point.vdd == VNOM]
    (vos_0, vos_1, vos_2), offset_rms = fit_offset([point.temp for point in nominal_amp],
                                                   [point.offset for point in nominal_amp])

    # input-referred supply shift: the core's through the tap, and the amplifier's own
    core_at = {(point.temp, point.vdd): point for point in blocks.core}
    amp_at = {(point.temp, point.vdd): point for point in blocks.amplifier}
    temps, supplies, shifts = [], [], []
    for (temp, vdd), point in amp_at.items():
        if (temp, VNOM) not in amp_at:
            raise BenchError(f"the amplifier has no point at {temp:g} C and {VNOM:g} V")
        shift = (point.vtap - amp_at[(temp, VNOM)].vtap) + (point.offset - amp_at[(temp, VNOM)].offset)
        if core_at[(temp, vdd)].vtap != point.vtap:
            raise BenchError("the amplifier's VTAP is not the core's")
        temps.append(temp)
        supplies.append(vdd)
        shifts.append(shift)
    line, line_worst = fit_line(temps, supplies, shifts)

    ron = fit_ron([point.code for point in blocks.ladder], [point.temp for point in blocks.ladder],
                  [point.vdd for point in blocks.ladder], [point.gain for point in blocks.ladder])

    # the pole is fitted at the nominal code, whose gain carries the core's ripple
    ripple = fit_ripple(blocks.frequency, blocks.response)

    parameters = Parameters(core_a=a, core_b=b, core_c=c, tap=tap, vos_0=vos_0, vos_1=vos_1,
                            vos_2=vos_2, **line, **ron, **ripple)
    law = [100 * (parameters.gain(point.code, point.temp, point.vdd) / point.gain - 1)
           for point in blocks.ladder]
    return Fit(parameters=parameters, core_rms_v=core_rms, offset_rms_v=offset_rms,
               line_worst_v=line_worst, law_worst_pct=max(law, key=abs))
