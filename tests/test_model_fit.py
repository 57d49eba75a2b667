"""The model's block fits and its agreement measure: known answers, both orders, bad input."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ostrimref import agreement, bench, ladder, model_fit
from ostrimref.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "ostrimref.osdi"

TEMPS = np.array([-40.0, -10.0, 27.0, 60.0, 90.0, 125.0])
SUPPLIES = (2.5, 3.6, 4.5, 5.5)


def parameters(**changes) -> model_fit.Parameters:
    """A set of plausible coefficients, each one non-zero so that a dropped term shows."""
    values = dict(core_a=1.5, core_b=-3.0e-3, core_c=3.0e-4, tap=0.8275, vos_0=1.0e-3,
                  vos_1=-2.0e-6, vos_2=3.0e-9, line_01=2.0e-4, line_02=5.0e-5, line_11=1.0e-6,
                  line_12=-2.0e-7, line_21=3.0e-9, line_22=-1.0e-9, ripple_gain=2.0e-3,
                  ripple_pole_hz=3.0e4, ron_units=0.03, ron_1=4.0e-3, ron_2=1.0e-5,
                  ron_v=-0.05)
    values.update(changes)
    return model_fit.Parameters(**values)


# core

def test_fit_core_known_answer():
    kelvin = TEMPS + model_fit.KELVIN
    vcore = 1.5 - 3.0e-3 * kelvin + 3.0e-4 * kelvin * np.log(kelvin)
    (a, b, c), tap, rms = model_fit.fit_core(TEMPS, vcore, 0.8 * vcore)
    assert (a, b, c) == pytest.approx((1.5, -3.0e-3, 3.0e-4), rel=1e-6)
    assert tap == pytest.approx(0.8, rel=1e-12)
    assert rms < 1e-9


def test_fit_core_refuses_mismatched_tap():
    vcore = np.full(TEMPS.size, 1.1)
    with pytest.raises(ValueError):
        model_fit.fit_core(TEMPS, vcore, vcore[:-1] * 0.8)
    with pytest.raises(ValueError):
        model_fit.fit_core(TEMPS, vcore, np.where(TEMPS > 0, np.nan, 0.9))


# offset

def test_fit_offset_known_answer_and_sign():
    dt = TEMPS - model_fit.TREF_C
    (v0, v1, v2), rms = model_fit.fit_offset(TEMPS, 1e-3 - 2e-6 * dt + 3e-9 * dt * dt)
    assert (v0, v1, v2) == pytest.approx((1e-3, -2e-6, 3e-9), rel=1e-6)
    assert rms < 1e-12
    (flipped, *_), _ = model_fit.fit_offset(TEMPS, -(1e-3 - 2e-6 * dt))
    assert flipped == pytest.approx(-1e-3, rel=1e-6)


def test_fit_offset_refuses_too_few_temperatures_and_garbage():
    with pytest.raises(ValueError):
        model_fit.fit_offset([27.0, 27.0, 60.0], [0.0, 0.0, 1e-4])
    with pytest.raises(ValueError):
        model_fit.fit_offset([27.0, 60.0, "hot"], [0.0, 0.0, 1e-4])


# supply term

def test_fit_line_known_answer():
    model = parameters()
    temps, supplies, shifts = [], [], []
    for temp in TEMPS:
        for vdd in SUPPLIES:
            temps.append(temp)
            supplies.append(vdd)
            shifts.append(model.line(temp, vdd))
    line, worst = model_fit.fit_line(temps, supplies, shifts)
    for name in model_fit.LINE_TERMS:
        assert line[name] == pytest.approx(getattr(model, name), rel=1e-5, abs=1e-15), name
    assert worst < 1e-12


def test_fit_line_is_zero_at_the_nominal_supply():
    model = parameters()
    assert model.line(80.0, model_fit.VNOM) == 0.0
    assert model.line(80.0, 5.5) != 0.0


def test_fit_line_refuses_a_single_supply():
    with pytest.raises(ValueError):
        model_fit.fit_line(list(TEMPS), [3.6] * TEMPS.size, [0.0] * TEMPS.size)


# ladder

@pytest.mark.parametrize("code", [1, 21, 42, 63])
def test_ron_from_gain_known_answer(code):
    model = parameters(ron_1=0.0, ron_2=0.0, ron_v=0.0)
    gain = model.gain(code, model_fit.TREF_C, model_fit.VNOM)
    assert model_fit.ron_from_gain(code, gain) == pytest.approx(0.03, rel=1e-9)


def test_ron_from_gain_refuses_code_zero_and_a_gain_below_one():
    with pytest.raises(ValueError):
        model_fit.ron_from_gain(0, ladder.gain(0))
    with pytest.raises(ValueError):
        model_fit.ron_from_gain(5, 0.9)


def test_fit_ron_known_answer():
    model = parameters()
    codes, temps, supplies, gains = [], [], [], []
    for temp in TEMPS:
        for vdd in (3.6, 5.5):
            for code in model_fit.LADDER_CODES:
                codes.append(code)
                temps.append(temp)
                supplies.append(vdd)
                gains.append(model.gain(code, temp, vdd))
    ron = model_fit.fit_ron(codes, temps, supplies, gains)
    for name in ("ron_units", "ron_1", "ron_2", "ron_v"):
        assert ron[name] == pytest.approx(getattr(model, name), rel=1e-6), name


def test_the_law_matches_the_ladder_module_at_nominal_ron():
    model = model_fit.Parameters(core_a=1.1, core_b=0.0, core_c=0.0, tap=0.8)
    for code in (0, 17, 41, 63):
        assert model.gain(code, 27.0, 3.6) == pytest.approx(ladder.gain(code), rel=1e-12)
    # a higher code gives a higher gain, and not the other way round
    assert model.gain(63, 27.0, 3.6) > model.gain(0, 27.0, 3.6)


# supply ripple

def test_fit_ripple_known_answer():
    frequency = np.logspace(2, 7, 51)
    response = 1e-4 + 3e-3 * model_fit.high_pass(frequency, 2.0e4)
    ripple = model_fit.fit_ripple(frequency, response)
    assert ripple["ripple_pole_hz"] == pytest.approx(2.0e4, rel=0.05)
    assert ripple["ripple_gain"] == pytest.approx(3e-3, rel=0.05)


def test_fit_ripple_refuses_garbage_and_a_runaway_pole():
    frequency = np.logspace(2, 7, 51)
    with pytest.raises(ValueError):
        model_fit.fit_ripple(frequency[::-1], np.ones(51, dtype=complex))
    with pytest.raises(ValueError):
        model_fit.fit_ripple(frequency, np.full(51, np.nan, dtype=complex))
    with pytest.raises(ValueError):
        model_fit.fit_ripple(frequency, 1e-4 + 1e-3 * model_fit.high_pass(frequency, 1e9))


# parameters

def test_parameters_vref_known_answer():
    model = parameters()
    temp, vdd, code = 90.0, 5.0, 42
    expected = model.gain(code, temp, vdd) * (model.tap * model.vcore(temp) + model.offset(temp)
                                              + model.line(temp, vdd))
    assert model.vref(code, temp, vdd) == pytest.approx(expected, rel=1e-15)
    kelvin = temp + model_fit.KELVIN
    assert model.vcore(temp) == pytest.approx(1.5 - 3e-3 * kelvin + 3e-4 * kelvin * math.log(kelvin))


def test_parameters_refuse_bad_values():
    with pytest.raises(ValueError):
        parameters(core_b=float("nan"))
    with pytest.raises(ValueError):
        parameters(tap=1.2)
    with pytest.raises(ValueError):
        parameters(ripple_pole_hz=0.0)


def test_card_names_every_parameter():
    card = parameters().card("fitted")
    assert card.startswith(f".model fitted {model_fit.MODEL_TYPE} ")
    for name in model_fit.Parameters.__dataclass_fields__:
        assert f" {name}=" in card, name


# core runs

def core_point(**changes) -> model_fit.CorePoint:
    values = dict(temp=27.0, vdd=3.6, vcore=1.105, vtap=0.914, drop=0.1, ibias=1e-6, settle=1e-6)
    values.update(changes)
    return model_fit.CorePoint(**values)


def test_check_core_takes_a_running_core_and_refuses_others():
    model_fit.check_core(core_point())
    for changes in ({"drop": 0.001}, {"settle": 1e-3}, {"vtap": 1.2}, {"ibias": 0.0}):
        with pytest.raises(BenchError):
            model_fit.check_core(core_point(**changes))


def test_plateaus_known_answer():
    pwl, ends = model_fit.plateaus((2.5, 5.5))
    assert pwl[0] == (0.0, model_fit.VNOM)
    start = model_fit.START_US
    step = model_fit.RAMP_US + model_fit.PLATEAU_US
    assert ends == pytest.approx([(start + step) * 1e-6, (start + 2 * step) * 1e-6])
    assert [vdd for _, vdd in pwl[-2:]] == [5.5, 5.5]


# agreement

def test_largest_difference_picks_the_largest_in_both_orders():
    low = (0, -40.0, 3.6)
    high = (0, 125.0, 3.6)
    transistors = {low: 1.2000, high: 1.2000}
    model = {low: 1.2010, high: 1.1970}
    assert agreement.largest_difference(transistors, model) == (pytest.approx(-3e-3), high)
    swapped = {low: 1.1970, high: 1.2010}
    assert agreement.largest_difference(transistors, swapped) == (pytest.approx(-3e-3), low)
    # model minus transistors, not the other way round
    assert agreement.largest_difference({low: 1.2}, {low: 1.202})[0] == pytest.approx(2e-3)


def test_largest_difference_refuses_missing_empty_and_garbled():
    key = (42, 27.0, 3.6)
    with pytest.raises(ValueError):
        agreement.largest_difference({}, {})
    with pytest.raises(ValueError):
        agreement.largest_difference({key: 1.2}, {})
    with pytest.raises(ValueError):
        agreement.largest_difference({key: 1.2}, {key: float("nan")})
    with pytest.raises(ValueError):
        agreement.largest_difference({key: "1.2"}, {key: 1.2})


def test_sweep_points_hold_both_supplies_and_the_end_codes():
    points = agreement.sweep_points(42, 5.5)
    assert {point[0] for point in points} == {42, 0, 63}
    assert {point[2] for point in points} == {5.5, 3.6}
    assert len(points) == 3 * 2 * len(agreement.TEMPERATURES)
    # at the nominal supply there is one set of points, not two
    assert len(agreement.sweep_points(0, 3.6)) == 2 * len(agreement.TEMPERATURES)


# the compiled model against the fit's own law

MODEL_DECK = """* compiled ostrimref_va against Parameters.vref
{card}
vsupply vdd 0 dc {vdd}
{trims}
nmodel vdd 0 vref t0 t1 t2 t3 t4 t5 fitted
.control
pre_osdi {osdi}
option temp={temp}
op
print v(vref)
.endc
.end
"""


def compiled_vref(tmp_path, model, code, temp, vdd) -> float:
    trims = "\n".join(f"vt{bit} t{bit} 0 dc {vdd if ladder.segment_shorted(code, bit) else 0}"
                      for bit in range(ladder.CODE_BITS))
    deck = tmp_path / f"model_{code}_{temp:g}_{vdd:g}.sp"
    deck.write_text(MODEL_DECK.format(card=model.card("fitted"), vdd=vdd, trims=trims, temp=temp,
                                      osdi=OSDI))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    lines = [line for line in done.stdout.splitlines() if line.strip().startswith("v(vref)")]
    assert done.returncode == 0 and len(lines) == 1, done.stdout + done.stderr
    return float(lines[0].split("=")[1])


def test_compiled_model_gives_the_fits_vref(tmp_path):
    """Fails, and does not skip, when make model has not built the model."""
    assert OSDI.is_file(), f"{OSDI} is missing: run make model"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    model = parameters(core_a=1.1 - 1.0e-3 * 300, core_b=1.0e-3, core_c=0.0)
    for code, temp, vdd in ((0, -40.0, 2.5), (42, 27.0, 3.6), (63, 125.0, 5.5), (21, 90.0, 4.2)):
        expected = model.vref(code, temp, vdd)
        assert compiled_vref(tmp_path, model, code, temp, vdd) == pytest.approx(expected, abs=1e-6)


def test_every_operating_point_of_the_macro_and_the_amplifier_comes_from_a_power_up(tmp_path):
    """A bare op lands on the held state of the lockout, so every op and every AC run of
    the whole macro and of the amplifier alone is preceded by the power-up setting."""
    from ostrimref.bench import OPERATING_POINT, Setup
    setup = Setup(header="* header\n.temp 27\n.param vdd=3.6", netlist="* cells", folder=tmp_path)
    points = [(42, 27.0, 3.6), (0, 125.0, 5.5)]
    decks = (agreement.transistor_deck(setup, points), bench.op_deck(setup, 42, 27.0, 3.6),
             bench.ac_deck(setup, 42, 27.0, 3.6),
             bench.noise_deck(setup, 0, 27.0, 3.6, "spectrum.txt", "breakdown.txt", 1.0, 10.0, 2),
             model_fit.amplifier_deck(setup, [(27.0, 3.6, 0.91, 1e-6), (-40.0, 2.5, 0.92, 1e-6)],
                                      (27.0, 3.6, 0.91, 1e-6), ("supply.txt", "tap.txt")))
    for deck in decks:
        lines = deck.splitlines()
        analyses = [index for index, line in enumerate(lines) if line == "op" or line.startswith(("ac ", "noise "))]
        assert analyses
        assert all("\n".join(lines[index - 2:index]) == OPERATING_POINT for index in analyses)
    assert OPERATING_POINT.splitlines() == ["option method=gear", "optran 0 0 0 200n 200u 0"]

def test_the_signoff_decks_take_the_same_power_up_before_every_analysis():
    from pathlib import Path
    from ostrimref.bench import OPERATING_POINT
    root = Path(__file__).resolve().parents[1]
    for name in ("loop.sp", "trimrange.sp"):
        lines = (root / "benches" / name).read_text().splitlines()
        analyses = [index for index, line in enumerate(lines) if line == "op" or line.startswith("ac ")]
        assert analyses, name
        assert all("\n".join(lines[index - 2:index]) == OPERATING_POINT for index in analyses), name
