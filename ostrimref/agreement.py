"""The Verilog-A model against the transistors on VREF, from -40 to 125 C after one trim."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from ostrimref import bench, kit, ladder, measure, model_fit, spice
from ostrimref.bench import BenchError, Point, Setup
from ostrimref.trim import pick_code

TEMPERATURES = (-40, -30, -20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 90, 100, 110, 120, 125)
END_CODES = (0, ladder.CODE_MAX)
MODEL_NAME = "ostrimref_fit"
MODEL_FOLDER = "model_runs"
PSRR_FREQUENCY = bench.PSRR_FREQUENCY


@dataclass(frozen=True)
class Agreement:
    figures: dict
    trim: bench.Trim
    worst: tuple
    fit: model_fit.Fit


def largest_difference(transistors: dict, model: dict):
    """The largest |model - transistors| over the transistors' points, and where it is.

    Both map (code, temp, vdd) to VREF in volts. A point of the transistors that the
    model lacks is an error. On a tie the first point of the transistors wins.
    """
    if not transistors:
        raise ValueError("model agreement: no transistor points")
    worst = None
    for key, measured in transistors.items():
        if key not in model:
            raise ValueError(f"model agreement: the model has no point at code {key[0]}, "
                             f"{key[1]:g} C, {key[2]:g} V")
        values = (measured, model[key])
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"model agreement: VREF at {key} is not a finite number")
        difference = model[key] - measured
        if worst is None or abs(difference) > abs(worst[0]):
            worst = (difference, key)
    return worst


def sweep_points(trim_code: int, corner_vdd: float, temperatures=TEMPERATURES) -> list:
    """(code, temp, vdd) of the comparison, at the corner's supply and at 3.6 V."""
    codes = tuple(dict.fromkeys((trim_code,) + END_CODES))
    supplies = tuple(dict.fromkeys((corner_vdd, bench.TRIM_VDD)))
    return [(code, float(temp), float(vdd)) for vdd in supplies for code in codes
            for temp in temperatures]


def _circuit(setup: Setup, dut: str, first, what: str, extra: str = "") -> str:
    code, temp, vdd = first
    trims = []
    for bit in range(ladder.CODE_BITS):
        level = vdd if ladder.segment_shorted(code, bit) else 0.0
        trims += [f"vtrim{bit} trim{bit}_drive 0 dc {level:g}", f"rtrim{bit} trim{bit}_drive t{bit} 1k"]
    trim_lines = "\n".join(trims)
    return f"""* ostrimref {what}
{setup.header}
{setup.netlist}
{extra}
.option klu

* supply and trim pins
vsupply vsup 0 dc {vdd:g} ac 1
rsupply vsup vdd_pin 1
{trim_lines}

{dut}

* load: 10 pF and the next stage's gate
cload vref 0 10p
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
"""


def _set(point) -> list:
    code, temp, vdd = point
    lines = [f"option temp={temp:g}", f"alter vsupply dc={vdd:g}"]
    lines += [f"alter vtrim{bit} dc={vdd if ladder.segment_shorted(code, bit) else 0.0:g}"
              for bit in range(ladder.CODE_BITS)]
    return lines


def transistor_deck(setup: Setup, points) -> str:
    """Operating points of the whole macro, one per (code, temp, vdd), each from a power-up."""
    lines = []
    for index, point in enumerate(points):
        lines += _set(point) + [bench.OPERATING_POINT, "op", f"let vref_{index} = v(vref)",
                                f"let drop_{index} = v(xdut.a) - v(xdut.b)",
                                f"print vref_{index} drop_{index}"]
    control = "\n".join(lines)
    circuit = _circuit(setup, "xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref", points[0],
                       "operating points against the model")
    return circuit + f"""
.control
save v(vref) v(xdut.a) v(xdut.b)
{control}
.endc
.end
"""


def model_deck(setup: Setup, parameters: model_fit.Parameters, points, ripple_at=None) -> str:
    """The model in the macro's place, at each (code, temp, vdd), and its supply ripple."""
    lines = []
    for index, point in enumerate(points):
        lines += _set(point) + ["op", f"let model_{index} = v(vref)", f"print model_{index}"]
    if ripple_at is not None:
        lines += _set(ripple_at) + [f"ac lin 1 {PSRR_FREQUENCY:g} {PSRR_FREQUENCY:g}",
                                    "let ripple_re = real(v(vref) / v(vdd_pin))",
                                    "let ripple_im = imag(v(vref) / v(vdd_pin))",
                                    "print ripple_re ripple_im"]
    control = "\n".join(lines)
    model = f"""{parameters.card(MODEL_NAME)}
.subckt ostrimref_model vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5
nmodel vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 {MODEL_NAME}
.ends ostrimref_model"""
    circuit = _circuit(setup, "xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref_model", points[0],
                       "Verilog-A model", model)
    return circuit + f"""
.control
save v(vref) v(vdd_pin)
{control}
.endc
.end
"""


def _read_transistors(log: str, points) -> dict:
    names = [f"{kind}_{index}" for index in range(len(points)) for kind in ("vref", "drop")]
    values = spice.read_values(log, names)
    found = {}
    for index, (code, temp, vdd) in enumerate(points):
        point = Point(code=code, temp=temp, vdd=vdd, vref_v=values[f"vref_{index}"],
                      core_drop_v=values[f"drop_{index}"])
        bench.check_point(point, "model agreement, transistors")
        found[(code, temp, vdd)] = point
    return found


def transistor_points(setup: Setup, first, points):
    """Operating points of the macro in one run. Returns the first point and the others by
    (code, temp, vdd)."""
    points = [first] + list(points)
    log = spice.run(transistor_deck(setup, points), setup.folder, "model_transistors")
    found = _read_transistors(log, points)
    return found[first], {point: found[point] for point in points[1:]}


def started_point(setup: Setup, code: int, temp: float, vdd: float, name: str) -> Point:
    """As bench.transient_point, with the sparse solver KLU, which halves the run time."""
    deck = bench.transient_deck(setup, code, temp, vdd).replace("\n.control\n", "\n.option klu\n.control\n", 1)
    if ".option klu" not in deck:
        raise BenchError("the transient deck has no control section to put the solver option before")
    (setup.folder / ".spiceinit").write_text(kit.SPICEINIT)
    log = spice.run(deck, setup.folder, name)
    values = spice.read_values(log, ("vref_v", "settle_v", "core_drop_v"))
    point = Point(code=code, temp=temp, vdd=vdd, **values)
    bench.check_point(point, name)
    return point


def trim(setup: Setup) -> bench.Trim:
    """The production trim of bench.trim: VREF at the nominal code, 27 C and 3.6 V, then pick_code."""
    untrimmed = started_point(setup, ladder.NOMINAL_CODE, bench.TRIM_TEMP, bench.TRIM_VDD, "trim")
    return bench.Trim(untrimmed=untrimmed, result=pick_code(untrimmed.vref_v, ladder.NOMINAL_CODE))


def model_points(setup: Setup, parameters: model_fit.Parameters, points, ripple_at=None):
    """VREF of the model by point, and its supply ripple at PSRR_FREQUENCY if asked.

    The model runs in a folder of its own with no start-up file, so ngspice reads the one
    that loads the compiled model (signoff's, through SPICE_USERINIT_DIR).
    """
    folder = setup.folder / MODEL_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    stale = folder / ".spiceinit"
    if stale.exists():
        stale.unlink()
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BenchError("SPICE_USERINIT_DIR is not set, so no start-up file loads the compiled model")
    log = spice.run(model_deck(setup, parameters, points, ripple_at), folder, "model")
    names = [f"model_{index}" for index in range(len(points))]
    if ripple_at is not None:
        names += ["ripple_re", "ripple_im"]
    values = spice.read_values(log, names)
    found = {point: values[f"model_{index}"] for index, point in enumerate(points)}
    ripple = complex(values["ripple_re"], values["ripple_im"]) if ripple_at is not None else None
    return found, ripple


def started_conditions(trim_code: int, temp: float, vdd: float) -> tuple:
    """Where the operating points are held against parts started by a supply ramp: the
    corner itself and the other end of the temperature range at 3.6 V."""
    other = TEMPERATURES[0] if temp >= bench.TRIM_TEMP else TEMPERATURES[-1]
    return ((trim_code, float(temp), float(vdd)), (trim_code, float(other), bench.TRIM_VDD))


def run(setup: Setup, temp: float, vdd: float) -> Agreement:
    """Fit, trim the transistors, and compare the model with them at the trimmed code and both ends."""
    if float(temp) not in [float(value) for value in TEMPERATURES]:
        raise BenchError(f"the corner's temperature {temp:g} C is not on the comparison grid")

    fitted = model_fit.fit_blocks(model_fit.run_blocks(setup, temp, vdd))
    parameters = fitted.parameters

    # production trim of the transistors, once
    trimmed = trim(setup)
    code = trimmed.code

    # transistors, held against the trim's own part and two ramp-started parts
    points = sweep_points(code, vdd)
    nominal = (ladder.NOMINAL_CODE, float(bench.TRIM_TEMP), bench.TRIM_VDD)
    held, transistors = transistor_points(setup, nominal, points)
    bench.check_started([held], [trimmed.untrimmed], "model agreement")
    for index, condition in enumerate(started_conditions(code, temp, vdd)):
        started = started_point(setup, *condition, f"model_started_{index}")
        bench.check_started([transistors[condition]], [started], "model agreement")

    # the model at the same points, and its own trim
    model, _ = model_points(setup, parameters, points + [nominal])
    model_code = pick_code(model[nominal], ladder.NOMINAL_CODE).code
    own_points = [(model_code, float(point), float(vdd)) for point in bench.TEMPERATURES]
    own_model, ripple = model_points(setup, parameters, own_points,
                                     ripple_at=(model_code, float(temp), float(vdd)))

    rows = [f"{key[0]:4d} {key[1]:6g} {key[2]:4g} {point.vref_v:.7f} {model[key]:.7f} "
            f"{(model[key] - point.vref_v) * 1e3:+.4f}" for key, point in transistors.items()]
    (setup.folder / "model_agreement.txt").write_text(
        "code temp vdd transistors_v model_v difference_mv\n" + "\n".join(rows) + "\n")

    by_supply = {}
    for supply in dict.fromkeys((float(vdd), bench.TRIM_VDD)):
        subset = {key: point.vref_v for key, point in transistors.items() if key[2] == supply}
        by_supply[supply] = largest_difference(subset, model)
    worst = largest_difference({key: point.vref_v for key, point in transistors.items()}, model)

    figures = {
        "error_mv": abs(worst[0]) * 1e3,
        "error_supply_mv": abs(by_supply[float(vdd)][0]) * 1e3,
        "error_3v6_mv": abs(by_supply[bench.TRIM_VDD][0]) * 1e3,
        "code": code,
        "model_code": model_code,
        "model_tempco_ppm": measure.box_tempco_ppm([point[1] for point in own_points],
                                                   [own_model[point] for point in own_points]),
        "model_psrr_10k_db": measure.psrr_db(ripple),
        "core_fit_rms_mv": fitted.core_rms_v * 1e3,
        "ladder_law_error_pct": fitted.law_worst_pct,
    }
    return Agreement(figures=figures, trim=trimmed, worst=worst, fit=fitted)
