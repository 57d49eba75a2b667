import importlib.util
from pathlib import Path

import pytest

from ostrimref import bench
from ostrimref.spice import SpiceError, check_log, read_table, read_values

CASES = Path(__file__).resolve().parent / "cases"
POINT_LOG = (CASES / "transient_point.log").read_text()
FAILED_LOG = (CASES / "failed_measure.log").read_text()


# values printed by ngspice
def test_read_values_from_a_run():
    values = read_values(POINT_LOG, ("vref_v", "settle_v", "core_drop_v"))
    assert values == {"vref_v": 1.199044, "settle_v": 0.0, "core_drop_v": 0.0999439}


def test_measure_lines_are_not_values():
    # a .meas line carries from= and to= after its number, so only print lines count
    with pytest.raises(SpiceError, match="vref_late"):
        read_values(POINT_LOG, ("vref_late",))


def test_names_ignore_case():
    assert read_values("VREF_V = 1.2e+00\n", ("vref_v",)) == {"vref_v": 1.2}


def test_last_value_wins():
    assert read_values("x = 1.0\nx = 2.0\n", ("x",)) == {"x": 2.0}
    assert read_values("x = 2.0\nx = 1.0\n", ("x",)) == {"x": 1.0}


def test_missing_value():
    with pytest.raises(SpiceError, match="tempco_ppm"):
        read_values(POINT_LOG, ("vref_v", "tempco_ppm"))


@pytest.mark.parametrize("line", ["vref_v = 1.19.9", "vref_v = nan", "vref_v = -inf",
                                  "vref_v = 1.2,0.3", "vref_v = volts"])
def test_garbled_value(line):
    with pytest.raises(SpiceError, match="vref_v"):
        read_values(f"settle_v = 0\n{line}\n", ("settle_v", "vref_v"))


# failures in the log
def test_clean_log_passes():
    check_log(POINT_LOG)


def test_failed_measure_caught():
    with pytest.raises(SpiceError, match="no such vector"):
        check_log(FAILED_LOG, "accuracy.sp")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut vdd_pin 0 vref t0 t1 t2 t3 t4 t5 ostrimref",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-20",
    " meas tran vref_late avg v(vref) from=500u to=600u failed!",
    "Warning from checkvalid: vector vref_v is not available or has zero length.",
    "run simulation(s) aborted",
])
def test_error_lines_caught(line):
    with pytest.raises(SpiceError):
        check_log(POINT_LOG + line + "\n")


# tables written by wrdata
def test_read_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" -40 1.1968\n 27 1.1990\n 125 1.1993\n")
    assert read_table(path, 2) == [[-40.0, 27.0, 125.0], [1.1968, 1.1990, 1.1993]]


@pytest.mark.parametrize("text", [
    "-40 1.1968\n27 1.19x0\n",
    "-40 1.1968\n27 1.1990 0.5\n",
    "-40 1.1968\n27 nan\n",
    "-40 1.1968\n",
    "",
])
def test_garbled_table(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(SpiceError):
        read_table(path, 2)


def test_missing_table(tmp_path):
    with pytest.raises(SpiceError):
        read_table(tmp_path / "sweep.txt", 2)


# deck helpers of the trimmed benches
HEADER = "* nokit corner\n.param MC_MM_SWITCH=0\n.temp 125\n.param vdd=5.5\n"
SETUP = bench.Setup(header=HEADER, netlist=".include cells.spice\n", folder=Path("unused"))


@pytest.mark.parametrize("code, levels", [
    (0, (0, 0, 0, 0, 0, 0)),
    (1, (1, 0, 0, 0, 0, 0)),
    (32, (0, 0, 0, 0, 0, 1)),
    (41, (1, 0, 0, 1, 0, 1)),
    (63, (1, 1, 1, 1, 1, 1)),
])
def test_trim_levels(code, levels):
    assert bench.trim_levels(code) == levels


@pytest.mark.parametrize("code", [-1, 64, 41.0, None])
def test_trim_levels_bad_code(code):
    with pytest.raises(ValueError):
        bench.trim_levels(code)


def test_retarget():
    text = bench.retarget(HEADER, 27, 3.6)
    assert ".temp 27\n" in text and ".param vdd=3.6\n" in text
    assert ".temp 125" not in text and "vdd=5.5" not in text
    assert ".param MC_MM_SWITCH=0\n" in text


@pytest.mark.parametrize("header", ["* no condition\n", ".temp 27\n.temp 85\n.param vdd=3.6\n",
                                    ".temp 27\n.param vdd=3.6 other=1\n"])
def test_retarget_refuses_odd_headers(header):
    with pytest.raises(bench.BenchError):
        bench.retarget(header, 27, 3.6)


def test_transient_deck_holds_the_picked_code():
    deck = bench.transient_deck(SETUP, 44, 27, 3.6)
    lines = deck.splitlines()
    assert lines[0].startswith("* ostrimref") and "code 44" in lines[0]
    drives = [line for line in lines if line.startswith("etrim")]
    assert drives == [f"etrim{bit} trim{bit}_drive 0 vsup 0 {level}"
                      for bit, level in enumerate((0, 0, 1, 1, 0, 1))]
    assert ".temp 27" in lines and ".param vdd=3.6" in lines and ".temp 125" not in lines
    assert "vsupply vsup 0 pwl(0 0 1e-05 {vdd})" in lines
    assert ".include cells.spice" in lines
    assert sum(line.startswith("xdut ") for line in lines) == 1
    assert "print vref_v settle_v core_drop_v" in lines


def test_ac_deck_ripples_the_supply_source():
    lines = bench.ac_deck(SETUP, 41, -40, 2.5).splitlines()
    assert "vsupply vsup 0 dc {vdd} ac 1" in lines
    assert "ac lin 1 10000 10000" in lines
    assert ".temp -40" in lines and ".param vdd=2.5" in lines
    assert "etrim5 trim5_drive 0 vsup 0 1" in lines


def test_ac_sweep_deck_writes_its_table():
    lines = bench.ac_sweep_deck(SETUP, 42, 27, 3.6, "psrr_sweep.txt").splitlines()
    assert "vsupply vsup 0 dc {vdd} ac 1" in lines
    assert "ac dec 10 10 1e+07" in lines
    assert "wrdata psrr_sweep.txt vref_re vref_im vdd_re vdd_im" in lines
    assert lines.index("set wr_singlescale") < lines.index("ac dec 10 10 1e+07")
    assert "etrim1 trim1_drive 0 vsup 0 1" in lines


@pytest.mark.parametrize("start, stop, points", [(0, 1e6, 10), (1e6, 10, 10), (10, 1e6, 0)])
def test_ac_sweep_deck_refuses_an_empty_sweep(start, stop, points):
    with pytest.raises(bench.BenchError):
        bench.ac_sweep_deck(SETUP, 41, 27, 3.6, "psrr_sweep.txt", start, stop, points)


def test_signoff_netlist_adds_the_top_cell():
    text = bench.signoff_netlist("/tmp/cells.spice")
    assert text.splitlines() == [".include /tmp/cells.spice", f".include {bench.TOP_CELL}"]


def point(**changes):
    values = dict(code=41, temp=27, vdd=3.6, vref_v=1.199, core_drop_v=0.0999, settle_v=0.0)
    values.update(changes)
    return bench.Point(**values)


def test_started_point_passes():
    bench.check_point(point(), "accuracy")


@pytest.mark.parametrize("changes", [
    {"vref_v": 0.002},
    {"vref_v": 1.07},
    {"vref_v": 1.33},
    {"core_drop_v": 0.001},
    {"core_drop_v": 0.3},
    {"settle_v": 2e-3},
    {"settle_v": -1e-3},
])
def test_implausible_point_refused(changes):
    with pytest.raises(bench.BenchError):
        bench.check_point(point(**changes), "tempco")


# settings that signoff passes to a command bench
def test_signoff_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", " 2.5 ")
    assert bench.signoff_number("SIGNOFF_VDD") == 2.5


@pytest.mark.parametrize("word", ["", "  ", "abc", "nan", "inf"])
def test_signoff_number_garbled(monkeypatch, word):
    monkeypatch.setenv("SIGNOFF_VDD", word)
    with pytest.raises(bench.BenchError):
        bench.signoff_number("SIGNOFF_VDD")


def test_signoff_setting_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.signoff_setting("SIGNOFF_DIR")


def test_signoff_file(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(bench.BenchError):
        bench.signoff_file("SIGNOFF_HEADER")
    header.write_text("* nokit corner\n")
    assert bench.signoff_file("SIGNOFF_HEADER") == header


# deck of the ladder bench
def ladder_gain_bench():
    spec = importlib.util.spec_from_file_location(
        "ladder_gain", Path(__file__).resolve().parents[1] / "benches" / "ladder_gain.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("code, levels", [(0, ("0",) * 6), (63, ("2.5",) * 6),
                                          (5, ("2.5", "0", "2.5", "0", "0", "0"))])
def test_ladder_deck_trim_pins(code, levels):
    deck = ladder_gain_bench().deck(Path("header.spice"), Path("cells.spice"), code, 2.5)
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith("vtrim")] == [
        f"vtrim{bit} t{bit} 0 {level}" for bit, level in enumerate(levels)]
    assert "vout vref 0 1.2" in lines
    assert "xdut vref fb 0 t0 t1 t2 t3 t4 t5 ostrimref_ladder" in lines
    assert ".include header.spice" in lines and ".include cells.spice" in lines


def test_ladder_bench_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert ladder_gain_bench().main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
