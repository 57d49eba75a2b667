import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ostrimref import ladder
from ostrimref import trim_yield as model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_yield"
LADDER = ROOT / "spice" / "ostrimref_ladder.spice"
R = ladder.RON_OHM / ladder.UNIT_OHM


# a die without mismatch follows the law
def test_nominal_die_is_the_law():
    die = model.nominal_die(0.95)
    for code in range(ladder.CODE_MAX + 1):
        assert model.die_gain(die, code) == pytest.approx(ladder.gain(code), rel=1e-12)


@pytest.mark.parametrize("vtap", np.linspace(0.86, 0.99, 27))
def test_nominal_die_lands_within_half_a_step(vtap):
    outcome = model.trim_die(model.nominal_die(vtap))
    assert outcome.in_range and outcome.passed
    code = outcome.code
    neighbours = [ladder.gain(other) * vtap for other in (code - 1, code + 1) if 0 <= other <= 63]
    half_step = max(abs(vref - outcome.vref_v) for vref in neighbours) / 2
    assert abs(outcome.vref_v - 1.2) <= half_step
    assert outcome.law_error == pytest.approx(0, abs=1e-12)


# known gain errors: segment 5 is shorted at code 41 and open at code 26, so the reading
# cannot see its error and the part lands low by the whole of it
def test_segment_error_lands_where_computed():
    die = model.nominal_die(0.95)
    die = replace(die, segments=die.segments[:5] + (32.32,))
    outcome = model.trim_die(die)
    assert outcome.code == 26
    # 0.95 * (1 + 26 / (62 + 1 + 4 + 32.32 + 3 r))
    assert outcome.vref_v == pytest.approx(1.198509, abs=1e-6)
    assert outcome.law_error == pytest.approx(1.198509 / 1.199311 - 1, abs=2e-6)
    assert outcome.passed


def test_large_segment_error_fails_on_the_ladder():
    die = model.nominal_die(0.95)
    outcome = model.trim_die(replace(die, segments=die.segments[:5] + (34.0,)))
    # 0.95 * (1 + 26 / (101 + 3 r)) = 1.194378 V, 0.47% low
    assert outcome.vref_v == pytest.approx(1.194378, abs=1e-6)
    assert outcome.cause == "ladder"


def test_top_error_is_calibrated_at_the_reading_code():
    die = model.nominal_die(0.95)
    outcome = model.trim_die(replace(die, top=26.26))
    # The reading at code 41 (Rbot 84 + 3 r) comes out 0.24% high, so code 25 is picked
    # (Rbot 100 + 3 r), and only the change of G - 1 between the two codes is left.
    exact = 0.95 * (1 + 26.26 / (84 + 3 * R))
    trimmed = 0.95 * (1 + 26.26 / (100 + 3 * R))
    assert outcome.code == 25
    assert outcome.vref_v == pytest.approx(trimmed, rel=1e-12)
    assert outcome.law_error == pytest.approx(
        trimmed / (exact * ladder.gain(25) / ladder.gain(41)) - 1, rel=1e-9)
    assert outcome.law_error == pytest.approx(-2.99e-4, abs=1e-6)


def test_switch_resistance_counts_only_closed_switches():
    die = model.nominal_die(1.0)
    heavy = replace(die, switches=(R, R, R, R, R, 10.0))
    assert model.die_gain(heavy, 31) == pytest.approx(ladder.gain(31))
    assert model.die_gain(heavy, 32) == pytest.approx(1 + 26 / (62 + 31 + 10.0))


# meter error and range
def test_meter_error_fails_the_part():
    outcome = model.trim_die(model.nominal_die(0.95), first=0.010)
    # reads 0.8% high, so the pick is code 22 and the part lands 0.86% low
    assert outcome.code == 22
    assert outcome.error == pytest.approx(1.189636 / 1.2 - 1, abs=1e-6)
    assert outcome.cause == "meter"


def test_second_reading_only_moves_the_check():
    good = model.trim_die(model.nominal_die(0.95), second=0.006)
    assert good.passed and not good.checked
    assert good.vref_v == pytest.approx(1.199311, abs=1e-6)


@pytest.mark.parametrize("vtap, code", [(1.0, 0), (0.8, 63)])
def test_out_of_range_die(vtap, code):
    outcome = model.trim_die(model.nominal_die(vtap))
    assert outcome.code == code
    assert not outcome.in_range
    assert outcome.cause == "out of range"


# drawing dies
def test_draw_without_spread_is_nominal():
    die = model.draw_die(np.random.default_rng(3), 0.92, 0.0, (ladder.RON_OHM, ladder.RON_OHM))
    assert die == model.nominal_die(0.92)


def test_draw_is_seeded_and_spreads():
    ron = (101.9, 151.7)
    first = model.draw_die(np.random.default_rng(5), 0.92, 0.005, ron)
    assert first == model.draw_die(np.random.default_rng(5), 0.92, 0.005, ron)
    assert first != model.draw_die(np.random.default_rng(6), 0.92, 0.005, ron)
    tops = [model.draw_die(np.random.default_rng(seed), 0.92, 0.005, ron).top
            for seed in range(400)]
    # 26 units of 0.5% each: sigma 0.005 * sqrt(26) = 0.0255 units
    assert np.std(tops, ddof=1) == pytest.approx(0.0255, rel=0.15)
    assert all(101.9 / ladder.UNIT_OHM <= switch <= 151.7 / ladder.UNIT_OHM
               for switch in first.switches)


# worst and summary, unequal values in both orders
def outcome(error, law_error=0.0, cause=None, checked=True):
    return model.Outcome(code=41, in_range=cause != "out of range", vref_v=1.2 * (1 + error),
                         error=error, law_error=law_error, checked=checked, cause=cause)


@pytest.mark.parametrize("errors, index", [([-0.003, 0.002], 0), ([0.002, -0.003], 1),
                                           ([0.001, 0.0025, -0.002], 1)])
def test_worst_by_magnitude(errors, index):
    assert model.worst([outcome(error) for error in errors]) == index


def test_summary_counts():
    outcomes = [outcome(0.001), outcome(-0.0045, cause="ladder"),
                outcome(0.0066, cause="out of range", checked=False),
                outcome(0.0041, cause="meter", checked=True), outcome(-0.002, checked=False),
                outcome(0.0005, law_error=-0.0004), outcome(0.0, law_error=0.0003)]
    summary = model.summarize(outcomes)
    assert summary.dies == 7 and summary.passed == 4
    assert summary.causes == {"out of range": 1, "ladder": 1, "meter": 1, "step": 0}
    assert summary.worst_index == 2 and summary.worst_error == pytest.approx(0.0066)
    assert summary.law_worst == pytest.approx(-0.0004)
    assert (summary.escapes, summary.overkill) == (2, 1)
    assert summary.yield_fraction == pytest.approx(4 / 7)


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(model.YieldError):
        model.worst([])
    with pytest.raises(model.YieldError):
        model.worst([outcome(math.nan)])


# unit mismatch runs
def test_ladder_units_of_the_netlist():
    units = model.ladder_units(LADDER)
    assert len(units) == 151
    assert units[0] == ("top", "vref", "top_1")
    assert units[-1][0] == 5 and units[-1][2] == "vss"


def test_ladder_with_a_unit_missing(tmp_path):
    lines = [line for line in LADDER.read_text().splitlines()
             if not line.startswith("xrseg3_7 ")]
    netlist = tmp_path / "ladder.spice"
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.YieldError):
        model.ladder_units(netlist)


def test_unit_deck_drops():
    deck = model.unit_deck("* header", LADDER, model.ladder_units(LADDER))
    assert "let drop0 = v(vref) - v(xladder.top_1)" in deck
    assert "let drop25 = v(xladder.top_25) - v(fb)" in deck
    assert "let drop150 = v(xladder.seg5_31) - 0" in deck
    assert all(f"vtrim{bit} t{bit} 0 0" in deck for bit in range(6))


def test_unit_values_known_answer():
    values = {"string_current": 2e-6, "drop0": 8.4e-3, "drop1": 8.2e-3}
    assert model.unit_values(values, 2) == pytest.approx([4200.0, 4100.0])
    with pytest.raises(model.YieldError):
        model.unit_values({"string_current": 2e-6, "drop0": 8.4e-3, "drop1": -1e-3}, 2)
    with pytest.raises(model.YieldError):
        model.unit_values({"string_current": 0.0, "drop0": 8.4e-3, "drop1": 8.2e-3}, 2)


def test_pooled_sigma_known_answer():
    # each run is 0.5 and 1.5 times its own mean, so the level between runs drops out
    assert model.pooled_sigma([[1.0, 3.0], [10.0, 30.0]]) == pytest.approx(math.sqrt(0.5))
    assert model.pooled_sigma([[4.0, 4.0, 4.0], [1.0, 3.0]]) == pytest.approx(math.sqrt(0.5 / 3))


@pytest.mark.parametrize("runs", [[], [[1.0]], [[1.0, math.nan]], [[1.0, -1.0]]])
def test_pooled_sigma_refused(runs):
    with pytest.raises(model.YieldError):
        model.pooled_sigma(runs)


# records
def test_crossings_read():
    corners = model.read_crossings(CASES / "crossings.txt")
    assert [corner.name for corner in corners] == ["ss_cold", "sf_res_high", "tt_cold_5v5"]
    assert corners[1].process == "sf" and corners[1].res == "high"
    assert corners[1].untrimmed_v == 1.1497 and corners[1].code == 54
    assert corners[2].vtap == pytest.approx(1.1980 / ladder.gain(41))


def test_crossings_read_a_line_miss_as_no_code():
    corners = model.read_crossings(CASES / "crossings_line_miss.txt")
    assert corners[2].name == "sf_cold_2v5" and corners[2].code is None
    assert corners[2].untrimmed_v == 1.1579 and corners[0].code == 36


def test_mismatch_read():
    record = model.read_mismatch(CASES / "mismatch.txt")
    assert (record.mean_v, record.sigma_v, record.samples) == (1.2, 0.006, 200)
    assert record.sigma == pytest.approx(0.005)


def test_switches_read():
    record = model.read_switches(CASES / "switches.txt")
    assert (record.ron_tt_ohm, record.ron_slow_cold_ohm) == (101.9, 151.7)


def test_project_records_read():
    assert len(model.read_crossings(ROOT / "doc" / "crossings.txt")) == 18
    assert model.read_mismatch(ROOT / "doc" / "mismatch.txt").samples == 200
    model.read_switches(ROOT / "doc" / "ladder_switches.txt")


@pytest.mark.parametrize("reader, name", [
    (model.read_crossings, "absent.txt"),
    (model.read_crossings, "crossings_missing_figure.txt"),
    (model.read_crossings, "crossings_garbled_code.txt"),
    (model.read_crossings, "crossings_code_without_line_miss.txt"),
    (model.read_crossings, "crossings_swapped_codes.txt"),
    (model.read_crossings, "crossings_short_row.txt"),
    (model.read_crossings, "crossings_no_table.txt"),
    (model.read_crossings, "crossings_empty_table.txt"),
    (model.read_mismatch, "absent.txt"),
    (model.read_mismatch, "mismatch_garbled.txt"),
    (model.read_mismatch, "mismatch_no_row.txt"),
    (model.read_mismatch, "mismatch_no_count.txt"),
    (model.read_switches, "absent.txt"),
    (model.read_switches, "switches_other_law.txt"),
    (model.read_switches, "switches_no_slow_cold.txt"),
    (model.read_switches, "switches_slow_below_tt.txt"),
    (model.provenance, "absent.txt"),
])
def test_garbled_records(reader, name):
    with pytest.raises(model.YieldError):
        reader(CASES / name)


def test_empty_record(tmp_path):
    empty = tmp_path / "crossings.txt"
    empty.write_text("\n")
    with pytest.raises(model.YieldError):
        model.read_crossings(empty)
