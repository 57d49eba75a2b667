import pytest

from ostrimref import bench


def point(temp=27.0, vdd=3.6, vref=1.2):
    return bench.Point(code=41, temp=temp, vdd=vdd, vref_v=vref, core_drop_v=0.1)


def test_sweep_agrees_with_started_parts():
    sweep = [point(-40, vref=1.1990), point(27, vref=1.2000), point(125, vref=1.2010)]
    started = [point(-40, vref=1.19995 - 0.00095), point(125, vref=1.20105)]
    bench.check_started(sweep, started, "tempco")


@pytest.mark.parametrize("moved", [0.2e-3, -0.2e-3])
def test_sweep_off_the_started_state_either_way(moved):
    sweep = [point(-40, vref=1.199), point(125, vref=1.201)]
    with pytest.raises(bench.BenchError, match="not the started state"):
        bench.check_started(sweep, [point(125, vref=1.201 + moved)], "tempco")


def test_sweep_without_the_started_condition():
    with pytest.raises(bench.BenchError, match="no single point"):
        bench.check_started([point(27)], [point(125)], "tempco")
    with pytest.raises(bench.BenchError, match="no single point"):
        bench.check_started([point(27), point(27)], [point(27)], "tempco")


def test_started_conditions_are_the_ends_and_the_middle():
    assert bench._ends_and_middle(range(-40, 126, 5)) == (-40, 45, 125)
    assert bench._ends_and_middle((2.5, 5.5)) == (2.5, 5.5)
    assert bench._ends_and_middle(bench.SUPPLIES) == (2.5, 4.0, 5.5)
    with pytest.raises(bench.BenchError):
        bench._ends_and_middle((3.6,))


def test_op_deck_reads_the_operating_point():
    setup = bench.Setup(header=".temp 27\n.param vdd=3.6\n", netlist="", folder=None)
    deck = bench.op_deck(setup, 41, -40, 5.5)
    assert ".temp -40" in deck and ".param vdd=5.5" in deck
    assert "vsupply vsup 0 dc {vdd}" in deck
    assert "\nop\n" in deck and "print op_vref_v op_core_drop_v" in deck
