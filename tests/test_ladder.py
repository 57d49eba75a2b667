import re
import subprocess
import sys
from pathlib import Path

import pytest

from ostrimref import ladder

ROOT = Path(__file__).resolve().parents[1]
GENERATED = ("spice/ostrimref_ladder.spice", "benches/codes.spice",
             "layout/ostrimref_ladder_placement.tcl")


# known answers, r = 101.9 / 4193.1 = 0.024302 units per switch
@pytest.mark.parametrize("code, expected", [
    (0, 1.208000),   # 1 + 26 / 125
    (42, 1.312978),  # 1 + 26 / (62 + 21 + 3 r)
    (63, 1.418371),  # 1 + 26 / (62 + 6 r)
])
def test_gain_known_answers(code, expected):
    assert ladder.gain(code) == pytest.approx(expected, abs=2e-6)


def test_bit_order():
    r = ladder.RON_OHM / ladder.UNIT_OHM
    assert ladder.bottom_units(1) == pytest.approx(124 + r)
    assert ladder.bottom_units(32) == pytest.approx(93 + r)
    assert ladder.bottom_units(0b000110) == pytest.approx(119 + 2 * r)


def test_gain_rises_with_code():
    gains = [ladder.gain(code) for code in range(64)]
    assert all(upper > lower for lower, upper in zip(gains, gains[1:]))


def test_top_step_within_budget():
    assert ladder.gain(63) / ladder.gain(62) - 1 < 0.0055


def test_nominal_code():
    assert ladder.NOMINAL_CODE == 41
    assert ladder.gain(41) * 0.917 == pytest.approx(1.2006, abs=1e-4)


@pytest.mark.parametrize("code", [-1, 64, 41.0, True, None, "41"])
def test_bad_code_rejected(code):
    with pytest.raises(ValueError):
        ladder.gain(code)


def test_generated_files_match(tmp_path):
    for _ in range(2):
        subprocess.run([sys.executable, str(ROOT / "scripts/gen_ladder.py"),
                        "--root", str(tmp_path)], check=True)
        for name in GENERATED:
            assert (tmp_path / name).read_text() == (ROOT / name).read_text(), name


def test_netlist_structure():
    text = (ROOT / "spice/ostrimref_ladder.spice").read_text()
    lines = [line.split(";")[0].split() for line in text.splitlines()
             if line and not line.startswith("*")]
    assert lines[0] == [".subckt", "ostrimref_ladder", "vref", "fb", "vss",
                        "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]
    units = [line for line in lines if ladder.UNIT_CELL in line]
    switches = [line for line in lines if ladder.SWITCH_CELL in line]
    assert len(units) == 26 + 62 + 63
    assert {line[-1] for line in units} == {"l=17"}
    assert [line[2] for line in switches] == [f"trim{index}" for index in range(6)]
    assert all(line[4] == "vss" for line in switches)
    assert not re.search(r"\bm\s*=", text)
    assert "code_nominal=41" in (ROOT / "benches/codes.spice").read_text()


def placement_rows() -> list[str]:
    text = (ROOT / "layout/ostrimref_ladder_placement.tcl").read_text()
    return re.search(r"set placement \{([^}]*)\}", text)[1].split()


def test_placement_counts():
    units = "".join(placement_rows())
    expected = {"T": ladder.TOP_UNITS, "F": ladder.FIXED_UNITS}
    expected.update({str(index): count for index, count in enumerate(ladder.SEGMENT_UNITS)})
    assert {name: units.count(name) for name in expected} == expected
    assert set(units) == set(expected) | {"D"}


def test_placement_common_centroid():
    rows = placement_rows()
    assert len({len(row) for row in rows}) == 1
    centre = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    for name in set("".join(rows)) - {"D"}:
        places = [(row, column) for row, units in enumerate(rows)
                  for column, unit in enumerate(units) if unit == name]
        mean_row = sum(row for row, _ in places) / len(places)
        mean_column = sum(column for _, column in places) / len(places)
        assert (mean_row, mean_column) == pytest.approx(centre), name


def test_placement_dummies_at_row_ends():
    for row in placement_rows():
        inner = row.strip("D")
        assert "D" not in inner
        assert row.startswith("D") and row.endswith("D")
