import math

import numpy as np
import pytest

from ostrimref import kit, records


def ramp_and_ring(final=1.2, settle_at=29.5e-6):
    """1 us samples: a ramp to 1.17 V at 9 us, 1.3 V from 10 us until settle_at, then final."""
    time = np.arange(0, 101) * 1e-6
    values = np.where(time < 9.5e-6, 0.13e6 * time, 1.3)
    values = np.where(time >= settle_at, final, values)
    return time, values


# window figures with known answers
def test_peak_to_peak_and_mean():
    time = np.linspace(0, 10e-6, 11)
    values = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert records.peak_to_peak(time, values, 0, 10e-6) == pytest.approx(5.0)
    assert records.peak_to_peak(time, values, 6e-6, 10e-6) == pytest.approx(4.0)
    assert records.window_mean(time, values, 0, 10e-6) == pytest.approx(2.5)


def test_mean_is_time_weighted():
    time = np.array([0, 1e-6, 10e-6])
    values = np.array([0.0, 0.0, 9.0])
    # 0 for 1 us, then a ramp from 0 to 9 over 9 us, 40.5 V us over 10 us
    assert records.window_mean(time, values, 0, 10e-6) == pytest.approx(4.05)


def test_peak_time_and_value():
    time, values = ramp_and_ring()
    when, value = records.peak(time, values, 0, 100e-6)
    assert value == pytest.approx(1.3)
    assert when == pytest.approx(10e-6)


def test_settling_time_known_answer():
    time, values = ramp_and_ring()
    # 1.3 V at 29 us, 1.2 V at 30 us: the 12 mV band edge is crossed at 29.88 us
    settled = records.settling_time(time, values, 1.2, 0, 100e-6)
    assert settled == pytest.approx(29.88e-6)
    later = records.settling_time(time, values, 1.2, 0, 100e-6, tolerance=0.2)
    assert later < 10e-6


def test_settling_counts_from_the_start():
    time, values = ramp_and_ring()
    assert records.settling_time(time, values, 1.2, 20e-6, 100e-6) == pytest.approx(
        records.settling_time(time, values, 1.2, 0, 100e-6) - 20e-6)


def test_settling_from_below_and_above():
    time = np.arange(0, 11) * 1e-6
    rising = np.array([0, 0.5, 1.0, 1.1, 1.15, 1.19, 1.2, 1.2, 1.2, 1.2, 1.2])
    falling = 2.4 - rising
    assert records.settling_time(time, rising, 1.2, 0, 10e-6) == pytest.approx(
        4e-6 + (1.188 - 1.15) / 0.04 * 1e-6)
    assert records.settling_time(time, falling, 1.2, 0, 10e-6) == pytest.approx(
        4e-6 + (1.25 - 1.212) / 0.04 * 1e-6)


def test_trace_that_never_settles():
    time = np.arange(0, 101) * 1e-6
    values = 1.2 + 0.1 * np.cos(2 * np.pi * time / 2.5e-6)
    assert records.settling_time(time, values, 1.2, 0, 100e-6) is None


def test_oscillation_period():
    time = np.linspace(0, 100e-6, 10001)
    values = 0.73 + 2.5 * (np.sin(2 * np.pi * time / 2.51e-6) > 0.8)
    assert records.oscillation_period(time, values, 0, 100e-6) == pytest.approx(2.51e-6, rel=2e-3)
    assert records.oscillation_period(time, np.linspace(0, 1, 10001), 0, 100e-6) is None


def test_overshoot_sign():
    assert records.overshoot_pct(1.32, 1.2) == pytest.approx(10.0)
    assert records.overshoot_pct(1.08, 1.2) == pytest.approx(-10.0)


# worst and spread, unequal values in both orders
@pytest.mark.parametrize("samples", [{"a": 1.0, "b": 3.0, "c": 2.0},
                                     {"c": 2.0, "b": 3.0, "a": 1.0}])
def test_worst_either_way(samples):
    assert records.worst(samples, lowest=True) == ("a", 1.0)
    assert records.worst(samples, lowest=False) == ("b", 3.0)


def test_spread_known_answer():
    figures = records.spread({"1": 2.0, "2": 4.0, "3": 4.0, "4": 4.0, "5": 5.0, "6": 5.0,
                              "7": 7.0, "8": 9.0})
    assert figures.mean == pytest.approx(5.0)
    assert figures.sigma == pytest.approx(math.sqrt(32 / 7))
    assert figures.lowest == ("1", 2.0)
    assert figures.highest == ("8", 9.0)
    assert records.count_below({"a": 0.5, "b": 1.5, "c": 0.9}, 1.0) == 2


# input that must be refused
@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0], [1.0]),
    ([0, 1e-6], [1.0]),
    ([0, 1e-6], [1.0, math.nan]),
    ([1e-6, 0], [1.0, 1.0]),
    ([0, 1e-6], ["a", "b"]),
])
def test_garbled_trace(time, values):
    with pytest.raises(ValueError):
        records.peak_to_peak(time, values, 0, 1e-6)


def test_window_outside_the_run():
    time, values = ramp_and_ring()
    with pytest.raises(ValueError):
        records.window_mean(time, values, 50e-6, 200e-6)
    with pytest.raises(ValueError):
        records.window_mean(time, values, 60e-6, 50e-6)


@pytest.mark.parametrize("samples", [{}, {"a": math.nan}, {"a": "1.2"}, {"a": None}, [1.0, 2.0]])
def test_garbled_samples(samples):
    with pytest.raises(ValueError):
        records.worst(samples)


def test_spread_needs_two():
    with pytest.raises(ValueError):
        records.spread({"a": 1.0})


def test_trim_range_read(tmp_path):
    codes = tmp_path / "codes.spice"
    codes.write_text(".param code_nominal=41\n.param trim_range_low=1.10768\n"
                     ".param trim_range_high=1.30058\n")
    assert records.trim_range(codes) == (1.10768, 1.30058)


@pytest.mark.parametrize("text", [
    ".param trim_range_low=1.1\n",
    ".param trim_range_low=1.1\n.param trim_range_high=abc\n",
    ".param trim_range_low=1.3\n.param trim_range_high=1.1\n",
    ".param trim_range_low=1.1\n.param trim_range_low=1.1\n.param trim_range_high=1.3\n",
])
def test_trim_range_garbled(tmp_path, text):
    codes = tmp_path / "codes.spice"
    codes.write_text(text)
    with pytest.raises(records.RecordError):
        records.trim_range(codes)


def test_trim_range_missing(tmp_path):
    with pytest.raises(records.RecordError):
        records.trim_range(tmp_path / "none.spice")


# kit headers for conditions off the locked corners
def test_condition_header_files():
    text = kit.condition_header("sf", "low", "low", temp=-40, vdd=5.5, mismatch=True, seed=7)
    assert "parameters_fet_sf.spice" in text
    assert "parameters_res_low.spice" in text
    assert "res_low__cap_low.spice" in text
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text
    assert ".temp -40" in text and ".param vdd=5.5" in text


@pytest.mark.parametrize("arguments", [
    ("nokit", "typ", "typ", 27, 3.6),
    ("tt", "high", "typ", 27, 3.6),
    ("tt", "mid", "mid", 27, 3.6),
    ("tt", "typ", "typ", math.nan, 3.6),
    ("tt", "typ", "typ", 27, -1.0),
    ("tt", "typ", "typ", "27", 3.6),
])
def test_condition_header_refused(arguments):
    with pytest.raises(ValueError):
        kit.condition_header(*arguments)


def test_workers_default_and_setting():
    assert records.workers({}) == 2
    assert records.workers({"RECORD_JOBS": "6"}) == 6


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5", ""])
def test_workers_refuses_garbage(text):
    with pytest.raises(records.RecordError):
        records.workers({"RECORD_JOBS": text})
