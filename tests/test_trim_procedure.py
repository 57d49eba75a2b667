import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ostrimref import bench, kit, ladder, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"


def run(tmp_path, capsys, *names, check=None):
    out = tmp_path / "part.code"
    arguments = [str(CASES / name) for name in names] + ["--out", str(out)]
    if check:
        arguments += ["--check", str(CASES / check)]
    status = trim.main(arguments)
    captured = capsys.readouterr()
    return status, captured, out


def code_file(path) -> dict:
    return dict(line.split(" = ") for line in path.read_text().splitlines()
                if not line.startswith("#"))


# synthetic part with a known answer
def test_synthetic_part_picks_its_code(tmp_path, capsys):
    status, captured, out = run(tmp_path, capsys, "synthetic.meas")
    assert status == trim.EXIT_PASS
    assert "code 26," in captured.out
    written = code_file(out)
    assert written["code"] == "26"
    assert float(written["vref_predicted_v"]) == pytest.approx(1.199311, abs=2e-6)
    assert written["status"] == "picked"


def test_synthetic_part_passes_its_check(tmp_path, capsys):
    status, captured, out = run(tmp_path, capsys, "synthetic.meas", check="synthetic_at_26.meas")
    assert status == trim.EXIT_PASS
    written = code_file(out)
    assert written["status"] == "pass"
    assert float(written["error_pct"]) == pytest.approx(-0.0574, abs=1e-4)


# second measurement either side of 0.4%
@pytest.mark.parametrize("second, status", [
    ("second_low_fail.meas", trim.EXIT_TRIM_FAILURE),
    ("second_low_pass.meas", trim.EXIT_PASS),
    ("second_high_pass.meas", trim.EXIT_PASS),
    ("second_high_fail.meas", trim.EXIT_TRIM_FAILURE),
])
def test_second_measurement_limit(tmp_path, capsys, second, status):
    result, captured, out = run(tmp_path, capsys, "synthetic.meas", check=second)
    assert result == status
    written = code_file(out)
    assert written["code"] == "26"
    assert written["status"] == ("pass" if status == trim.EXIT_PASS else "trim_failure")


@pytest.mark.parametrize("vref, passed", [(1.1951, False), (1.1953, True), (1.2047, True),
                                          (1.2049, False)])
def test_check_known_answer(vref, passed):
    check = trim.check_vref(vref)
    assert check.passed is passed
    assert check.error == pytest.approx(vref / 1.2 - 1)


# out-of-range parts clamp at an end code and fail
@pytest.mark.parametrize("name, code, predicted", [("high_part.meas", 0, 1.208000),
                                                   ("low_part.meas", 63, 1.134697)])
def test_out_of_range_clamps(tmp_path, capsys, name, code, predicted):
    status, captured, out = run(tmp_path, capsys, name)
    assert status == trim.EXIT_TRIM_FAILURE
    assert "trim failure" in captured.out
    written = code_file(out)
    assert written["code"] == str(code)
    assert float(written["vref_predicted_v"]) == pytest.approx(predicted, abs=2e-6)
    assert written["status"] == "trim_failure"


@pytest.mark.parametrize("name", ["zero.meas", "negative.meas"])
def test_part_that_did_not_start(tmp_path, capsys, name):
    status, captured, out = run(tmp_path, capsys, name)
    assert status == trim.EXIT_TRIM_FAILURE
    assert "did not start" in captured.out
    written = code_file(out)
    assert written["code"] == "63"
    assert written["status"] == "trim_failure"


def test_check_of_a_dead_part():
    assert not trim.check_vref(0.0).passed
    assert not trim.check_vref(-0.01).passed
    with pytest.raises(ValueError):
        trim.check_vref(float("nan"))


def test_clamped_part_fails_even_inside_the_limit(tmp_path, capsys):
    status, _, out = run(tmp_path, capsys, "high_part.meas", check="high_part_at_0.meas")
    assert status == trim.EXIT_TRIM_FAILURE
    assert code_file(out)["status"] == "trim_failure"


# missing, empty or garbled input: a clear error and no file
@pytest.mark.parametrize("name, message", [
    ("absent.meas", "no measurement file"),
    ("empty.meas", "is empty"),
    ("comments_only.meas", "is empty"),
    ("binary.meas", "not a text file"),
    ("letter_o.meas", "is not a number"),
    ("unit_in_value.meas", "is not a number"),
    ("nan.meas", "is not a number"),
    ("missing_supply.meas", "lacks vdd_v"),
    ("repeated.meas", "given twice"),
    ("unknown_name.meas", "unknown name"),
    ("no_equals.meas", "expected 'name = value'"),
    ("fractional_code.meas", "not an integer"),
    ("code_past_end.meas", "outside 0 to 63"),
    ("hot.meas", "not at 27 +/- 2 C"),
    ("low_supply.meas", "not at 3.6 +/- 0.02 V"),
])
def test_bad_measurement(tmp_path, capsys, name, message):
    status, captured, out = run(tmp_path, capsys, name)
    assert status == trim.EXIT_BAD_INPUT
    assert message in captured.err
    assert "nothing written" in captured.err
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("second, message", [
    ("absent.meas", "no measurement file"),
    ("letter_o.meas", "is not a number"),
    ("hot.meas", "not at 27 +/- 2 C"),
    ("at_41.meas", "taken at code 41, but the pick is code 26"),
])
def test_bad_second_measurement(tmp_path, capsys, second, message):
    status, captured, out = run(tmp_path, capsys, "synthetic.meas", check=second)
    assert status == trim.EXIT_BAD_INPUT
    assert message in captured.err
    assert not out.exists()


def test_bad_input_leaves_an_old_code_file(tmp_path, capsys):
    out = tmp_path / "part.code"
    out.write_text("code = 12\n")
    assert trim.main([str(CASES / "empty.meas"), "--out", str(out)]) == trim.EXIT_BAD_INPUT
    assert out.read_text() == "code = 12\n"


def test_code_file_never_overwrites_the_measurement(tmp_path, capsys):
    measurement = tmp_path / "part.meas"
    measurement.write_text((CASES / "synthetic.meas").read_text())
    status = trim.main([str(measurement), "--out", str(measurement)])
    assert status == trim.EXIT_BAD_INPUT
    assert measurement.read_text() == (CASES / "synthetic.meas").read_text()


# the command itself
def test_command_exit_status(tmp_path):
    out = tmp_path / "part.code"
    statuses = []
    for name in ("synthetic.meas", "high_part.meas", "empty.meas"):
        done = subprocess.run([sys.executable, "-m", "ostrimref.trim", str(CASES / name),
                               "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
        statuses.append(done.returncode)
    assert statuses == [0, 1, 2]


def test_default_code_file_beside_the_measurement(tmp_path, capsys):
    measurement = tmp_path / "die7.meas"
    measurement.write_text((CASES / "synthetic.meas").read_text())
    assert trim.main([str(measurement)]) == trim.EXIT_PASS
    assert code_file(tmp_path / "die7.code")["code"] == "26"


# one trim condition and one limit for the procedure, the benches and the locked row
def test_trim_condition_matches_the_benches():
    assert (bench.TRIM_TEMP, bench.TRIM_VDD) == (trim.TRIM_TEMP_C, trim.TRIM_VDD_V) == (27.0, 3.6)
    assert bench.pick_code is trim.pick_code


def test_accuracy_matches_the_locked_row():
    rows = {row["name"]: row for row in tomllib.loads(kit.LIMITS.read_text())["spec"]}
    row = rows["vref_accuracy"]
    assert row["min"] == pytest.approx(ladder.TARGET_VREF * (1 - trim.ACCURACY), abs=1e-9)
    assert row["max"] == pytest.approx(ladder.TARGET_VREF * (1 + trim.ACCURACY), abs=1e-9)
    assert row["at"] == {"temp": trim.TRIM_TEMP_C, "vdd": trim.TRIM_VDD_V}
