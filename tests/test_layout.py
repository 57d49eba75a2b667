import re
from pathlib import Path

import pytest

from ostrimref import core

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/ostrimref_core.tcl"
SCHEMATIC = ROOT / "spice/ostrimref_core.spice"


def table(name: str) -> list[str]:
    text = SCRIPT.read_text()
    match = re.search(rf"^set {name} (\{{.*?\}}|\S+)$", text, re.MULTILINE | re.DOTALL)
    assert match, f"{SCRIPT.name} has no placement table {name}"
    return match.group(1).strip("{}").split()


def schematic_units(prefix: str) -> int:
    return len(re.findall(rf"^x{prefix}(_\d+)? ", SCHEMATIC.read_text(), re.MULTILINE))


def centroid(rows: list[str], letter: str) -> tuple[float, float]:
    places = [(column, row) for row, units in enumerate(rows)
              for column, unit in enumerate(units) if unit == letter]
    assert places, f"no unit {letter}"
    return (sum(c for c, _ in places) / len(places), sum(r for _, r in places) / len(places))


def test_table_reader_finds_both_forms():
    assert table("mirror_row") == ["D01410D"]
    assert len(table("nmos_rows")) == 2
    with pytest.raises(AssertionError):
        table("no_such_rows")


def test_tap_rows_hold_the_divider_with_end_dummies():
    rows = table("tap_rows")
    units = "".join(rows)
    assert units.count("T") == core.TAP_TOP_UNITS
    assert units.count("B") == core.TAP_BOTTOM_UNITS
    assert set(units) == {"T", "B", "D"}
    for row in rows:
        assert len(row) == len(rows[0])
        assert row[0] == row[-1] == "D"


def test_tap_parts_share_a_centroid():
    rows = table("tap_rows")
    top, bottom = centroid(rows, "T"), centroid(rows, "B")
    assert top[0] == pytest.approx(bottom[0], abs=0.5)
    assert top[1] == pytest.approx(bottom[1], abs=0.05)


def test_bias_row_holds_rc_r1_and_r():
    units = "".join(table("bias_rows"))
    assert units.count("C") == core.CASCODE_BIAS_UNITS
    assert units.count("1") == core.R1_UNITS
    assert units.count("R") == core.R_UNITS


def test_r1_and_r_share_a_centroid():
    rows = table("bias_rows")
    assert centroid(rows, "1") == pytest.approx(centroid(rows, "R"))


def test_pair_matches_the_schematic_on_one_centroid():
    rows = table("nmos_rows")
    units = "".join(rows)
    assert units.count("2") == schematic_units("m2") == 2
    assert units.count("3") == schematic_units("m3") == 16
    assert centroid(rows, "2") == pytest.approx(centroid(rows, "3"))
    for row in rows:
        assert row[0] == row[-1] == "D"


@pytest.mark.parametrize("name, prefixes", [("mirror_row", ("m0", "m1", "m4")),
                                            ("cascode_row", ("m0c", "m1c", "m4c"))])
def test_pmos_rows_match_the_schematic(name, prefixes):
    rows = table(name)
    units = "".join(rows)
    for letter, prefix in zip("014", prefixes):
        assert units.count(letter) == schematic_units(prefix), prefix
    assert centroid(rows, "0") == pytest.approx(centroid(rows, "1"))
    assert units[0] == units[-1] == "D"
