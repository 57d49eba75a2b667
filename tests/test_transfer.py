import math

import pytest

from ostrimref import ladder, transfer


def law_part(vref_41=1.2):
    return {code: vref_41 * ladder.gain(code) / ladder.gain(41) for code in range(64)}


# 1.2 V at code 41 (G = 1.309255) gives 1.2 * 1.208 / 1.309255 at code 0
@pytest.mark.parametrize("code, expected", [(0, 1.107194), (41, 1.2), (63, 1.300010)])
def test_law_known_answers(code, expected):
    assert transfer.law_vref(1.2, 41, code) == pytest.approx(expected, abs=1e-6)


def test_part_on_the_law():
    errors = transfer.law_errors_mv(law_part(), 1.2, 41)
    assert sorted(errors) == list(range(64))
    assert max(abs(value) for value in errors.values()) < 1e-9


def test_known_error_and_sign():
    part = law_part()
    part[10] += 0.5e-3
    part[50] -= 0.2e-3
    errors = transfer.law_errors_mv(part, 1.2, 41)
    assert errors[10] == pytest.approx(0.5, abs=1e-9)
    assert errors[50] == pytest.approx(-0.2, abs=1e-9)
    assert errors[11] == pytest.approx(0.0, abs=1e-9)


def test_reversed_code_order_shows():
    # a part whose codes run the wrong way lies about 97 mV under the law at code 0
    reversed_part = {code: vref for code, vref in zip(range(64), reversed(law_part().values()))}
    errors = transfer.law_errors_mv(reversed_part, 1.2, 41)
    assert errors[0] == pytest.approx(1e3 * (1.300010 - 1.107194), abs=1e-2)


@pytest.mark.parametrize("vref", [math.nan, -1.2, 0.0, None, "1.2", True])
def test_garbled_measurement(vref):
    with pytest.raises(ValueError):
        transfer.law_errors_mv(law_part(), vref, 41)


@pytest.mark.parametrize("part", [{}, None, {3: math.nan}, {3: "1.1"}, {64: 1.2}, {-1: 1.2}])
def test_garbled_part(part):
    with pytest.raises(ValueError):
        transfer.law_errors_mv(part, 1.2, 41)


def test_largest_step_is_the_top_one():
    # 1 + 26/(62 + 6 r) over 1 + 26/(63 + 5 r): 0.458%
    code, step = transfer.largest_step_pct(law_part())
    assert code == 63
    assert step == pytest.approx(0.4580, abs=1e-4)


def test_largest_step_either_order():
    # a 1% step and a 0.5% step, the larger one first and then second
    assert transfer.largest_step_pct({0: 1.0, 1: 1.01, 2: 1.015}) == (1, pytest.approx(1.0))
    assert transfer.largest_step_pct({0: 1.0, 1: 1.005, 2: 1.01505}) == (2, pytest.approx(1.0))


def test_falling_step_refused():
    part = law_part()
    part[20] = part[19] - 1e-4
    with pytest.raises(ValueError, match="not monotonic"):
        transfer.largest_step_pct(part)


@pytest.mark.parametrize("part", [{}, {0: 1.1}, {0: 1.1, 2: 1.2}, {0: 1.1, 1: math.nan}])
def test_largest_step_garbled(part):
    with pytest.raises(ValueError):
        transfer.largest_step_pct(part)
