"""The measurement blocks of benches/supply_events.sp and benches/brownout.sp, run by ngspice
on a VREF that a PWL source draws with a known answer, in place of the macro."""

import re
import shutil
from pathlib import Path

import pytest

from ostrimref import spice

BENCHES = Path(__file__).resolve().parents[1] / "benches"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def control_block(bench: str) -> str:
    text = (BENCHES / bench).read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.MULTILINE | re.DOTALL)
    assert match, f"{bench} has no control block"
    return match[0]


def run(tmp_path, bench: str, points, low=1.10768, high=1.30058) -> str:
    """The bench's control block on a VREF through the given (time, volts) points."""
    wave = " ".join(f"{time:g} {volts:g}" for time, volts in points)
    deck = "\n".join([
        f"* synthetic VREF for {bench}",
        f"vvref vref 0 pwl({wave})",
        "rvref vref 0 1k",
        f"vrange_low range_low 0 {low}",
        f"vrange_high range_high 0 {high}",
        control_block(bench),
        ".end",
        "",
    ])
    return spice.run(deck, tmp_path, bench.removesuffix(".sp"))


def figures(log: str, names) -> dict:
    return spice.read_values(log, names)


# supply events: up event at 150 us, down event at 250 us
def events(up_peak: float, down_dip: float, late_up: float = 1.2):
    return [(0, 1.2), (150e-6, 1.2), (151e-6, up_peak), (160e-6, late_up), (199e-6, late_up),
            (201e-6, 1.2), (250e-6, 1.2), (251e-6, down_dip), (260e-6, 1.2), (350e-6, 1.2)]


def test_events_known_excursion_up(tmp_path):
    # 24 mV over 1.2 V on the step up, 12 mV under on the step down
    log = run(tmp_path, "supply_events.sp", events(1.224, 1.188))
    values = figures(log, ("excursion_up_pct", "excursion_down_pct", "event_excursion_pct"))
    assert values["excursion_up_pct"] == pytest.approx(2.0, abs=1e-3)
    assert values["excursion_down_pct"] == pytest.approx(1.0, abs=1e-3)
    assert values["event_excursion_pct"] == pytest.approx(2.0, abs=1e-3)


def test_events_known_excursion_down(tmp_path):
    # the worse event is the step down this time
    log = run(tmp_path, "supply_events.sp", events(1.212, 1.164))
    values = figures(log, ("excursion_up_pct", "excursion_down_pct", "event_excursion_pct"))
    assert values["excursion_up_pct"] == pytest.approx(1.0, abs=1e-3)
    assert values["excursion_down_pct"] == pytest.approx(3.0, abs=1e-3)
    assert values["event_excursion_pct"] == pytest.approx(3.0, abs=1e-3)


def test_events_settling_against_the_new_value(tmp_path):
    # 50 us after the step up VREF is 2.4 mV above the value it settles to (0.2%)
    points = [(0, 1.2), (150e-6, 1.2), (151e-6, 1.21), (195e-6, 1.2024), (201e-6, 1.2024),
              (202e-6, 1.2),
              (350e-6, 1.2)]
    values = figures(run(tmp_path, "supply_events.sp", points),
                     ("settle_up_pct", "settle_down_pct", "event_settle_pct"))
    assert values["settle_up_pct"] == pytest.approx(0.2, abs=2e-3)
    assert values["settle_down_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["event_settle_pct"] == pytest.approx(0.2, abs=2e-3)


def test_events_part_that_never_started(tmp_path):
    log = run(tmp_path, "supply_events.sp", [(0, 0), (350e-6, 0.01)])
    with pytest.raises(spice.SpiceError, match="event_excursion_pct"):
        figures(log, ("event_excursion_pct",))


# brown-out: the dip falls at 150 us and returns at 172 us
def test_brownout_known_peak_and_recovery(tmp_path):
    # 60 mV over a 1.2 V final (5%), outside 1% until 20 us after the return
    points = [(0, 1.2), (150e-6, 1.2), (152e-6, 0.0), (172e-6, 0.0), (180e-6, 1.26),
              (192e-6, 1.212), (193e-6, 1.2), (300e-6, 1.2)]
    values = figures(run(tmp_path, "brownout.sp", points),
                     ("brownout_peak_pct", "brownout_recover_us"))
    assert values["brownout_peak_pct"] == pytest.approx(5.0, abs=1e-3)
    assert values["brownout_recover_us"] == pytest.approx(20.0, abs=0.1)


def test_brownout_low_return_counts_too(tmp_path):
    # VREF comes back from below and stays 2% low until 30 us after the return
    points = [(0, 1.2), (150e-6, 1.2), (152e-6, 0.0), (172e-6, 0.0), (175e-6, 1.176),
              (202e-6, 1.176), (203e-6, 1.2), (300e-6, 1.2)]
    values = figures(run(tmp_path, "brownout.sp", points),
                     ("brownout_peak_pct", "brownout_recover_us"))
    assert values["brownout_peak_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["brownout_recover_us"] == pytest.approx(30.5, abs=0.6)


def test_brownout_part_that_stays_down(tmp_path):
    points = [(0, 1.2), (150e-6, 1.2), (152e-6, 0.0), (300e-6, 0.0)]
    log = run(tmp_path, "brownout.sp", points)
    with pytest.raises(spice.SpiceError, match="brownout_peak_pct"):
        figures(log, ("brownout_peak_pct",))
