import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import startup_sweep as sweep  # noqa: E402


def flat(windows):
    return [edge for window in windows for edge in window]


def test_windows_merge_and_stay_inside_the_run():
    merged = sweep.fine_windows([8.1e-3, 8.11e-3], 10.05e-3, lead=20e-6, span=100e-6)
    assert flat(merged) == pytest.approx([8.08e-3, 8.21e-3])
    apart = sweep.fine_windows([10e-6, 5e-3], 1e-2, lead=20e-6, span=100e-6)
    assert flat(apart) == pytest.approx([0.0, 110e-6, 4.98e-3, 5.1e-3])
    clipped = sweep.fine_windows([1.0e-3], 1.02e-3, lead=20e-6, span=100e-6)
    assert flat(clipped) == pytest.approx([0.98e-3, 1.02e-3])


def test_chain_is_contiguous_and_fine_from_the_ramp_end():
    windows = [(0.2e-3, 0.3e-3), (0.5e-3, 0.6e-3)]
    pieces = sweep.chain(windows, 1e-3, 1.05e-3, 10e-9)
    assert pieces[0].start == pytest.approx(0.2e-3)
    assert pieces[-1].stop == pytest.approx(1.05e-3)
    for before, after in zip(pieces, pieces[1:]):
        assert after.start == pytest.approx(before.stop)
    assert [piece.step for piece in pieces] == [10e-9, sweep.COARSE_STEP, 10e-9,
                                                sweep.COARSE_STEP, 10e-9]
    assert pieces[-1].start == pytest.approx(1e-3)


def test_chain_extends_a_window_that_reaches_the_ramp_end():
    pieces = sweep.chain([(0.97e-3, 1.02e-3)], 1e-3, 1.05e-3, 5e-9)
    assert len(pieces) == 1
    assert (pieces[0].start, pieces[0].stop, pieces[0].step) == \
        pytest.approx((0.97e-3, 1.05e-3, 5e-9))


def test_ramp_seen_from_a_later_piece():
    assert sweep.ramp_source(2.5, 10e-3, 0.0) == "pwl(0 0 0.01 2.5)"
    assert sweep.ramp_source(2.5, 10e-3, 8e-3) == "pwl(0 2 0.002 2.5)"
    assert sweep.ramp_source(2.5, 10e-3, 10e-3) == "dc 2.5"


def test_joined_trace_drops_the_repeated_sample():
    head = np.array([[0.0, 1.0, 2.0], [5.0, 6.0, 7.0]])
    rest = np.array([[2.0, 3.0], [7.0, 8.0]])
    assert sweep.joined(head, rest).tolist() == [[0.0, 1.0, 2.0, 3.0], [5.0, 6.0, 7.0, 8.0]]


def test_fastest_rise_ignores_what_follows_the_stop():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.1, 0.9, 1.0, 5.0])
    assert sweep.fastest_rise(time, values, 3.0, spacing=1.0) == 1.5


def test_fastest_rise_skips_a_handover_step():
    # a 5 uV step within 1 ps, then a real rise of 0.1 V/us
    time = np.array([0.0, 1e-6, 1e-6 + 1e-12, 2e-6, 3e-6, 4e-6])
    values = np.array([0.0, 0.0, 5e-6, 5e-6, 0.1, 0.1])
    assert 2e-6 <= sweep.fastest_rise(time, values, 4e-6, spacing=0.2e-6) <= 3e-6


def test_every_corner_of_the_sweep_is_defined():
    corners = sweep.corners()
    assert set(sweep.CORNERS) <= set(corners)
    assert corners["fs_cold"]["process"] == "fs" and corners["sf_hot"]["process"] == "sf"
