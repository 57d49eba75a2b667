import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ostrimref import core

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice/ostrimref_core.spice"


def test_tap_ratio_known_answer():
    assert core.tap_ratio() == pytest.approx(331 / 400, abs=1e-12)


def test_strings_are_up_to_date():
    done = subprocess.run([sys.executable, "scripts/gen_core_strings.py", "--check"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_string_units_match_the_counts():
    text = CORE.read_text()
    for prefix, top, bottom, count, _ in core.STRINGS:
        units = re.findall(rf"^xr{prefix}_\d+ ", text, re.MULTILINE)
        assert len(units) == count, prefix


def test_every_mos_has_junctions_and_no_multiplier():
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for line in path.read_text().splitlines():
            body = line.split(";")[0]
            if re.search(r"\bm\s*=", body, re.IGNORECASE):
                pytest.fail(f"{path.name}: m= in '{line.strip()}'")
            if "fet_g5v0d10v5" in body:
                for key in ("ad", "as", "pd", "ps"):
                    assert re.search(rf"\b{key}=", body), f"{path.name}: no {key} in '{line.strip()}'"


def test_vcore_window_known_answer():
    low, high = core.vcore_window()
    assert low == pytest.approx(1.0326, abs=5e-4)
    assert high == pytest.approx(1.1885, abs=5e-4)


def test_vcore_window_narrows_as_the_spare_grows():
    wide, narrow = core.vcore_window(0.0), core.vcore_window(0.02)
    assert wide[0] < narrow[0] < narrow[1] < wide[1]


@pytest.mark.parametrize("spare", [-0.01, 0.5, math.nan])
def test_vcore_window_refuses_a_bad_spare(spare):
    with pytest.raises(ValueError):
        core.vcore_window(spare)


def test_vcore_row_is_the_window_rounded_inward():
    config = tomllib.loads((ROOT / "signoff/ostrimref_core.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "vcore")
    low, high = core.vcore_window()
    assert low <= row["min"] < low + 1e-3
    assert high - 1e-3 < row["max"] <= high
    assert row["at"] == {"temp": 27, "vdd": 3.6}
