import math

import pytest

from ostrimref import ladder, measure
from ostrimref.bench import psrr_split


# box tempco: 2 mV of spread on a 1.199 V mean over 165 C is 10.1094 ppm/C
@pytest.mark.parametrize("vref", [
    [1.198, 1.200, 1.199],
    [1.199, 1.200, 1.198],
    [1.200, 1.198, 1.199],
])
def test_tempco_known_answer_any_order(vref):
    assert measure.box_tempco_ppm([-40, 40, 125], vref) == pytest.approx(10.1094, abs=1e-4)


def test_tempco_falling_part_is_positive():
    rising = measure.box_tempco_ppm([-40, 125], [1.19, 1.21])
    falling = measure.box_tempco_ppm([-40, 125], [1.21, 1.19])
    assert rising == falling == pytest.approx(0.02 / (1.2 * 165) * 1e6, rel=1e-9)


def test_tempco_descending_sweep():
    assert measure.box_tempco_ppm([125, 40, -40], [1.199, 1.200, 1.198]) == pytest.approx(
        10.1094, abs=1e-4)


def test_tempco_flat_part():
    assert measure.box_tempco_ppm([-40, 27, 125], [1.2, 1.2, 1.2]) == 0.0


# line regulation: 3 mV over 2.5 to 5.5 V is 1 mV/V
@pytest.mark.parametrize("vref", [
    [1.2000, 1.2021, 1.2030],
    [1.2030, 1.2009, 1.2000],
    [1.2010, 1.2030, 1.2000],
])
def test_line_known_answer_any_order(vref):
    assert measure.line_regulation_mv_per_v([2.5, 4.0, 5.5], vref) == pytest.approx(1.0, abs=1e-9)


def test_line_units():
    assert measure.line_regulation_mv_per_v([2.5, 5.5], [1.2, 1.224]) == pytest.approx(8.0)


# sweep and value pairs that must be refused
@pytest.mark.parametrize("sweep, values", [
    ([], []),
    ([27], [1.2]),
    ([-40, 125], [1.2]),
    ([-40, 125], [1.2, math.nan]),
    ([-40, math.inf], [1.2, 1.2]),
    ([-40, 125], [1.2, None]),
    ([-40, 125], ["1.2", "abc"]),
    ([27, 27], [1.2, 1.21]),
    ([[-40, 125]], [[1.2, 1.2]]),
    (None, None),
    ({"a": 1}, {"b": 2}),
])
@pytest.mark.parametrize("function", [measure.box_tempco_ppm, measure.line_regulation_mv_per_v])
def test_garbled_sweeps(function, sweep, values):
    with pytest.raises(ValueError):
        function(sweep, values)


def test_tempco_needs_a_positive_mean():
    with pytest.raises(ValueError):
        measure.box_tempco_ppm([-40, 125], [-1.2, -1.1])


@pytest.mark.parametrize("ratio, expected", [
    (0.01, 40.0),
    (0.1, 20.0),
    (0.5, 6.0206),
    (10.0, -20.0),
    (complex(0.006, 0.008), 40.0),
    (complex(-0.006, -0.008), 40.0),
])
def test_psrr_known_answers(ratio, expected):
    assert measure.psrr_db(ratio) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("ratio", [0, 0j, math.nan, math.inf, complex(math.nan, 1), None, "abc"])
def test_psrr_garbled(ratio):
    with pytest.raises(ValueError):
        measure.psrr_db(ratio)


# split of the 10 kHz ripple into the core's share through G and the rest
def test_split_in_phase():
    figures = psrr_split(vref=0.02, vtap=0.01 / 1.3, vdd=1.0, gain=1.3)
    assert figures["psrr_10k_db"] == pytest.approx(33.9794, abs=1e-4)
    assert figures["psrr_core_10k_db"] == pytest.approx(40.0, abs=1e-9)
    assert figures["psrr_amp_10k_db"] == pytest.approx(40.0, abs=1e-9)


def test_split_in_antiphase():
    figures = psrr_split(vref=0.01, vtap=0.02 / 1.3, vdd=1.0, gain=1.3)
    assert figures["psrr_10k_db"] == pytest.approx(40.0, abs=1e-9)
    assert figures["psrr_core_10k_db"] == pytest.approx(33.9794, abs=1e-4)
    assert figures["psrr_amp_10k_db"] == pytest.approx(40.0, abs=1e-9)


def test_split_in_quadrature():
    # magnitudes alone would leave nothing for the amplifier here
    figures = psrr_split(vref=0.01j, vtap=0.01 / 1.25, vdd=1.0, gain=1.25)
    assert figures["psrr_10k_db"] == pytest.approx(40.0, abs=1e-9)
    assert figures["psrr_amp_10k_db"] == pytest.approx(36.9897, abs=1e-4)


def test_split_scales_with_the_supply_ripple():
    figures = psrr_split(vref=complex(0, 0.04), vtap=complex(0, 0.02 / 1.3), vdd=2j, gain=1.3)
    assert figures["psrr_10k_db"] == pytest.approx(33.9794, abs=1e-4)
    assert figures["psrr_core_10k_db"] == pytest.approx(40.0, abs=1e-9)


def test_split_without_ripple():
    with pytest.raises(ValueError):
        psrr_split(vref=0.01, vtap=0.01, vdd=0.0, gain=1.3)


# ladder gain against its law
def flat_law(code: int) -> float:
    return 1.25


@pytest.mark.parametrize("gain, expected", [(1.2525, 0.2), (1.2475, -0.2), (1.25, 0.0)])
def test_law_error_known_answer(gain, expected):
    assert measure.law_errors_pct({0: gain}, flat_law)[0] == pytest.approx(expected, abs=1e-9)


def test_law_error_takes_each_code_from_the_law():
    errors = measure.law_errors_pct({0: 1.208, 63: 1.418371 * 1.001}, ladder.gain)
    assert errors[0] == pytest.approx(0.0, abs=1e-4)
    assert errors[63] == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("gains", [{}, None, [1.2], {0: math.nan}, {0: math.inf}, {0: -1.25},
                                   {0: 0.0}, {0: "abc"}, {0: None}])
def test_law_error_garbled(gains):
    with pytest.raises(ValueError):
        measure.law_errors_pct(gains, flat_law)


def test_law_error_code_outside_the_law():
    with pytest.raises(ValueError):
        measure.law_errors_pct({64: 1.4}, ladder.gain)


@pytest.mark.parametrize("values, expected", [
    ([0.05, -0.08], -0.08),
    ([-0.08, 0.05], -0.08),
    ([0.08, -0.05], 0.08),
    ([-0.05, 0.08], 0.08),
    ([0.03], 0.03),
])
def test_worst_signed_either_order(values, expected):
    assert measure.worst_signed(values) == expected


@pytest.mark.parametrize("values", [[], [math.nan, 0.1], [None], ["abc"], None])
def test_worst_signed_garbled(values):
    with pytest.raises(ValueError):
        measure.worst_signed(values)

# PSRR against frequency
def test_psrr_curve_known_answers():
    curve = measure.psrr_curve_db([10.0, 1e3, 1e5], [0.001, 0.0, -0.05], [0.0, 0.01, 0.0],
                                  [1.0, 1.0, 0.5], [0.0, 0.0, 0.0])
    assert curve == pytest.approx([60.0, 40.0, 20.0], abs=1e-9)


def test_psrr_curve_complex_supply():
    # ripple of 2j on the supply and 0.02 in phase with it on the output
    curve = measure.psrr_curve_db([1e3, 1e4], [0.0, 0.006], [0.02, 0.008], [0.0, 0.0], [2.0, 1.0])
    assert curve == pytest.approx([40.0, 40.0], abs=1e-9)


def test_psrr_curve_keeps_the_order_of_the_sweep():
    rising = measure.psrr_curve_db([1e3, 1e4], [0.01, 0.1], [0, 0], [1, 1], [0, 0])
    falling = measure.psrr_curve_db([1e3, 1e4], [0.1, 0.01], [0, 0], [1, 1], [0, 0])
    assert rising == pytest.approx([40.0, 20.0])
    assert falling == pytest.approx([20.0, 40.0])


@pytest.mark.parametrize("columns", [
    ([1e3], [0.01], [0], [1], [0]),
    ([1e3, 1e4], [0.01], [0, 0], [1, 1], [0, 0]),
    ([1e3, 1e4], [0.01, math.nan], [0, 0], [1, 1], [0, 0]),
    ([1e3, 1e4], [0.01, 0.01], [0, 0], [1, math.inf], [0, 0]),
    ([1e4, 1e3], [0.01, 0.01], [0, 0], [1, 1], [0, 0]),
    ([0, 1e3], [0.01, 0.01], [0, 0], [1, 1], [0, 0]),
    ([1e3, 1e4], [0.01, 0.01], [0, 0], [1, 0], [0, 0]),
    ([1e3, 1e4], [0.01, 0.0], [0, 0.0], [1, 1], [0, 0]),
    ([1e3, 1e4], ["0.01", "volts"], [0, 0], [1, 1], [0, 0]),
    (None, None, None, None, None),
])
def test_psrr_curve_garbled(columns):
    with pytest.raises(ValueError):
        measure.psrr_curve_db(*columns)
