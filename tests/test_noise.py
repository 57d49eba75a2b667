import math
from pathlib import Path

import numpy as np
import pytest

from ostrimref import bench, ladder, noise

CASES = Path(__file__).resolve().parent / "cases"

# ten points a decade from 10 mHz to 1 kHz
FREQUENCY = np.logspace(-2, 3, 51)


# band integrals with known answers
def test_white_noise():
    density = np.full(FREQUENCY.size, 100e-9)
    assert noise.integrated_rms(FREQUENCY, density, 0.1, 10) == pytest.approx(
        100e-9 * math.sqrt(9.9), rel=1e-9)


def test_flicker_noise():
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/sqrt(f): 1e-12 * ln(100) V^2 from 0.1 to 10 Hz
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert noise.integrated_rms(FREQUENCY, density, 0.1, 10) == pytest.approx(
        1e-6 * math.sqrt(math.log(100)), rel=1e-9)


def test_band_edges_between_points():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert noise.integrated_rms(FREQUENCY, density, 0.15, 7) == pytest.approx(
        1e-6 * math.sqrt(math.log(7 / 0.15)), rel=1e-9)


def test_falling_as_1_over_f():
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/f: 1e-12 * (1/1 - 1/10) V^2 from 1 to 10 Hz
    density = 1e-6 / FREQUENCY
    assert noise.integrated_rms(FREQUENCY, density, 1, 10) == pytest.approx(
        1e-6 * math.sqrt(0.9), rel=1e-9)


def test_whole_sweep():
    density = np.full(FREQUENCY.size, 10e-9)
    assert noise.integrated_rms(FREQUENCY, density, 0.01, 1000) == pytest.approx(
        10e-9 * math.sqrt(1000 - 0.01), rel=1e-9)


def test_spot_density():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert noise.density_at(FREQUENCY, density, 100) == pytest.approx(100e-9, rel=1e-9)
    assert noise.density_at(FREQUENCY, density, 250) == pytest.approx(1e-6 / math.sqrt(250),
                                                                      rel=1e-9)


# spectra and bands that must be refused
@pytest.mark.parametrize("frequency, density", [
    ([], []),
    ([1.0], [1e-9]),
    ([1.0, 10.0], [1e-9]),
    ([1.0, 10.0], [1e-9, math.nan]),
    ([1.0, 10.0], [1e-9, -1e-9]),
    ([1.0, 10.0], [1e-9, 0.0]),
    ([10.0, 1.0], [1e-9, 1e-9]),
    ([0.0, 1.0], [1e-9, 1e-9]),
    ([1.0, 10.0], ["1e-9", "abc"]),
    (None, None),
])
def test_garbled_spectrum(frequency, density):
    with pytest.raises(ValueError):
        noise.integrated_rms(frequency, density, 1, 10)


@pytest.mark.parametrize("low, high", [(0.001, 10), (1, 2000), (10, 1), (5, 5), (math.nan, 10)])
def test_band_outside_sweep(low, high):
    with pytest.raises(ValueError):
        noise.integrated_rms(FREQUENCY, np.full(FREQUENCY.size, 1e-9), low, high)


def test_spot_outside_sweep():
    with pytest.raises(ValueError):
        noise.density_at(FREQUENCY, np.full(FREQUENCY.size, 1e-9), 2000)


# scaling by the gain law, 1 + 26/125 at code 0 and 1.418371 at code 63
def test_scale_to_code():
    assert noise.scale_to_code(1.0, 63) == pytest.approx(1.418371 / 1.208, rel=2e-6)
    assert noise.scale_to_code(1.0, 0, 63) == pytest.approx(1.208 / 1.418371, rel=2e-6)
    assert noise.scale_to_code(500e-9, 0) == 500e-9
    assert noise.scale_to_code(2.0, 42, 0) == pytest.approx(2 * ladder.gain(42) / 1.208)


@pytest.mark.parametrize("value", [math.nan, math.inf, -1e-9, None, "1e-9", True])
def test_scale_refuses_garbled_figures(value):
    with pytest.raises(ValueError):
        noise.scale_to_code(value, 42)


def test_scale_refuses_bad_codes():
    with pytest.raises(ValueError):
        noise.scale_to_code(1e-9, 64)


def test_thermal_density():
    # 4 * 1.380649e-23 * 300.15 * 1000 = 1.65762e-17 V^2/Hz
    assert noise.thermal_density(1000, 27) == pytest.approx(4.07139e-9, rel=1e-5)
    assert noise.thermal_density(4000, 27) == pytest.approx(2 * 4.07139e-9, rel=1e-5)


@pytest.mark.parametrize("resistance, temp", [(0, 27), (-1e3, 27), (math.nan, 27), (1e3, -300)])
def test_thermal_density_refused(resistance, temp):
    with pytest.raises(ValueError):
        noise.thermal_density(resistance, temp)


# breakdown of a small case: squares 9 (MOS), 4 + 1 and 4 + 1 (two poly units), 1 (supply)
def breakdown():
    return noise.read_breakdown((CASES / "noise_breakdown.txt").read_text())


def test_breakdown_sources():
    found = noise.sources(breakdown())
    assert sorted(found) == [
        "m.xdut.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5",
        "r.xdut.xladder.xrtop_0.x0.rbody",
        "r.xdut.xladder.xrtop_0.x0.rhead",
        "r.xdut.xladder.xrtop_1.x0.rbody",
        "r.xdut.xladder.xrtop_1.x0.rhead",
        "rsupply",
    ]
    assert found["m.xdut.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5"] == 3e-6


def test_poly_share():
    assert noise.check_poly_noise(noise.sources(breakdown()), 2) == pytest.approx(0.5, rel=1e-9)


def test_block_shares():
    shares = noise.block_shares(noise.sources(breakdown()))
    assert shares == {("amp", "MOS"): pytest.approx(0.45),
                      ("ladder", "resistors"): pytest.approx(0.5),
                      ("bench", "resistors"): pytest.approx(0.05)}


def test_poly_unit_count_must_match():
    with pytest.raises(noise.NoiseError):
        noise.check_poly_noise(noise.sources(breakdown()), 3)


def test_silent_poly_unit():
    entries = breakdown()
    entries["onoise_total_r.xdut.xladder.xrtop_1.x0.rbody"] = 0.0
    entries["onoise_total_rsupply"] = math.sqrt(5) * 1e-6
    with pytest.raises(noise.NoiseError, match="make no noise"):
        noise.check_poly_noise(noise.sources(entries), 2)


@pytest.mark.parametrize("name, value", [
    ("onoise_total.m.xdut.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5.id", math.nan),
    ("onoise_total_rsupply", -1e-6),
])
def test_negative_or_nan_source(name, value):
    entries = breakdown()
    entries[name] = value
    with pytest.raises(noise.NoiseError):
        noise.sources(entries)


def test_missing_source():
    entries = {name: value for name, value in breakdown().items()
               if not name.startswith("onoise_total_rsupply")}
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.sources(entries)


def test_garbled_breakdown():
    with pytest.raises(noise.NoiseError):
        noise.read_breakdown((CASES / "noise_breakdown_garbled.txt").read_text())


@pytest.mark.parametrize("text", [
    "",
    "onoise_total = 1e-6\n",
    "onoise_total_rsupply = 1e-6\n",
    "onoise_total = 1e-6\nonoise_total_rsupply = abc\n",
    "onoise_total = 1e-6\nonoise_total_rsupply = 1e-6\nonoise_total_rsupply = 1e-6\n",
])
def test_incomplete_breakdown(text):
    with pytest.raises(noise.NoiseError):
        noise.read_breakdown(text)


def test_count_poly_units():
    assert noise.count_poly_units([CASES / "poly_units.spice"]) == 2


def test_count_poly_units_missing_file():
    with pytest.raises(noise.NoiseError):
        noise.count_poly_units([CASES / "no_such_netlist.spice"])


# the noise deck, on a made-up kit header
SETUP = bench.Setup(header="* nokit corner\n.temp 125\n.param vdd=5.5\n",
                    netlist=".include cells.spice\n", folder=Path("unused"))


def test_noise_deck():
    lines = bench.noise_deck(SETUP, 0, 27, 3.6, "spectrum.txt", "breakdown.txt", 0.1, 1e5,
                             20).splitlines()
    assert ".options sparse" in lines
    assert "vsupply vsup 0 dc {vdd} ac 1" in lines
    assert [line for line in lines if line.startswith("etrim")] == [
        f"etrim{bit} trim{bit}_drive 0 vsup 0 0" for bit in range(6)]
    assert "noise v(vref) vsupply dec 20 0.1 100000 1" in lines
    assert "wrdata spectrum.txt onoise_spectrum" in lines
    assert "print all > breakdown.txt" in lines
    assert ".temp 27" in lines and ".param vdd=3.6" in lines

    # a save line would keep ngspice from storing the noise vectors
    assert not any(line.startswith("save") for line in lines)


@pytest.mark.parametrize("start, stop, points", [(0, 1e5, 20), (1e5, 0.1, 20), (0.1, 1e5, 0)])
def test_noise_deck_refuses_an_empty_sweep(start, stop, points):
    with pytest.raises(bench.BenchError):
        bench.noise_deck(SETUP, 0, 27, 3.6, "spectrum.txt", "breakdown.txt", start, stop, points)
