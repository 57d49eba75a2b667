#!/usr/bin/env python3
"""Print the output noise estimate of doc/noise.txt and plot doc/output_noise.png."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ostrimref import bench, kit, ladder, noise, records, spice  # noqa: E402

CORNER = "tt"
PLOT = ROOT / "doc" / "output_noise.png"
MEASURED_CODE = 0
SPOT_HZ = 1e3
BANDS_HZ = ((0.1, 10.0), (10.0, 100e3))

# thermal noise of one ladder unit against 4kTR, taken well below its parasitic pole
UNIT_CURRENT = 1e-6
UNIT_SWEEP_HZ = (1e3, 10e3)
UNIT_TOLERANCE = 0.01

# our band integral over the whole sweep against ngspice's own total
TOTAL_TOLERANCE = 0.01

UNIT_DECK = """* one res_high_po ladder unit fed by a current source, thermal noise against 4kTR
{header}
.options sparse
iunit 0 top dc {current:g} ac 1
xunit top 0 0 {cell} l={length:g}

.control
op
let unit_ohm = v(top) / {current:g}
print unit_ohm
noise v(top) iunit dec 1 {start:g} {stop:g}
setplot noise1
let unit_low = onoise_spectrum[0]
let unit_high = onoise_spectrum[1]
print unit_low unit_high
.endc
.end
"""


def unit_check(header: str, temp: float, folder: Path) -> dict:
    """Resistance and noise of one ladder unit, refused unless its noise is 4kTR."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    deck = UNIT_DECK.format(header=header.rstrip(), current=UNIT_CURRENT, cell=ladder.UNIT_CELL,
                            length=ladder.UNIT_LENGTH_UM, start=UNIT_SWEEP_HZ[0],
                            stop=UNIT_SWEEP_HZ[1])
    log = spice.run(deck, folder, "unit")
    values = spice.read_values(log, ("unit_ohm", "unit_low", "unit_high"))
    expected = noise.thermal_density(values["unit_ohm"], temp)
    for name in ("unit_low", "unit_high"):
        if abs(values[name] / expected - 1) > UNIT_TOLERANCE:
            raise noise.NoiseError(f"one {ladder.UNIT_CELL} unit of {values['unit_ohm']:.1f} ohm "
                                   f"gives {values[name] * 1e9:.3f} nV/sqrt(Hz) against "
                                   f"{expected * 1e9:.3f} from 4kTR")
    return {**values, "expected": expected}


def hertz(frequency: float) -> str:
    if frequency >= 1e3:
        return f"{frequency / 1e3:g} kHz"
    return f"{frequency:g} Hz"


def plot(run: bench.NoiseRun, code: int, temp: float, vdd: float) -> None:
    scale = noise.scale_to_code(1.0, code, MEASURED_CODE)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.loglog(run.frequency_hz, [value * 1e9 for value in run.density],
                label=f"code {MEASURED_CODE}, simulated")
    axis.loglog(run.frequency_hz, [value * 1e9 * scale for value in run.density],
                linestyle="--", label=f"code {code}, scaled by G({code})/G({MEASURED_CODE})")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_xlim(run.frequency_hz[0], run.frequency_hz[-1])
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(f"Output noise estimate at VREF, {temp:g} C, {vdd:g} V, 10 pF load\n"
                   f"schematic, {CORNER}, .noise, scripts/noise.py", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOT)


def main() -> int:
    corner = kit.corners()[CORNER]
    temp, vdd = corner["temp"], corner["vdd"]
    header = kit.header(CORNER)
    folder = ROOT / "build" / "noise"
    setup = bench.Setup(header=header, netlist=kit.netlist(), folder=folder)
    leaves = [ROOT / "spice" / f"{cell}.spice" for cell in kit.LEAVES]
    try:
        unit = unit_check(header, temp, folder / "unit")
        trimmed = bench.trim(setup)
        run = bench.noise_sweep(setup, MEASURED_CODE, temp, vdd)
        entries = noise.read_breakdown(run.breakdown)
        found = noise.sources(entries)
        units = noise.count_poly_units(leaves)
        poly_share = noise.check_poly_noise(found, units)
        spot = noise.density_at(run.frequency_hz, run.density, SPOT_HZ)
        bands = [noise.integrated_rms(run.frequency_hz, run.density, low, high)
                 for low, high in BANDS_HZ]
        whole = noise.integrated_rms(run.frequency_hz, run.density, *bench.NOISE_SWEEP_HZ)
        if abs(whole / entries[noise.TOTAL] - 1) > TOTAL_TOLERANCE:
            raise noise.NoiseError(f"the spectrum integrates to {whole * 1e6:.3f} uV over the "
                                   f"sweep against ngspice's {entries[noise.TOTAL] * 1e6:.3f} uV")
    except (bench.BenchError, spice.SpiceError, noise.NoiseError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    code = trimmed.code
    ratio = ladder.gain(code) / ladder.gain(MEASURED_CODE)
    sweep = f"{hertz(bench.NOISE_SWEEP_HZ[0])} to {hertz(bench.NOISE_SWEEP_HZ[1])}"
    poly_flicker = [name for name, value in entries.items()
                    if name.endswith(("rbody_1overf", "rhead_1overf")) and value > 0]

    print(f"Written by scripts/noise.py (make noise) from ngspice .noise runs of the schematic at "
          f"{CORNER} ({temp:g} C, {vdd:g} V), {records.netlist_revision()}.")
    print()
    print(f"This is an estimate. The whole macro runs .noise at code {MEASURED_CODE}, where no "
          "trim switch is on, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal "
          "noise and .noise then reads low or NaN (RP5 in the design review). The deck takes "
          "the sparse solver, since KLU breaks .noise. The output noise is carried to the "
          f"trimmed code by G(code)/G({MEASURED_CODE}) as if every source entered ahead of the "
          "gain. That counts the ladder's own share slightly high and leaves out the on "
          "switches (about 100 ohm each, against a 4.2 kohm unit). The load is the benches' "
          "10 pF and 10/1 NMOS gate, and the supply is a noiseless source behind 1 ohm.")
    print()
    print(f"The trim measured VREF {trimmed.untrimmed.vref_v:.5f} V at code "
          f"{ladder.NOMINAL_CODE} and picked code {code}, so G({code})/G({MEASURED_CODE}) = "
          f"{ratio:.5f}. At code {MEASURED_CODE} the part started by a supply ramp settles at "
          f"{run.started.vref_v:.5f} V, and the operating point of the noise run agrees with it "
          f"within {bench.OP_AGREEMENT_V * 1e3:g} mV.")
    print()
    print("Checks")
    print("------")
    print()
    print(f"- One {ladder.UNIT_CELL} unit (l = {ladder.UNIT_LENGTH_UM:g} um, "
          f"{unit['unit_ohm']:.1f} ohm) gives {unit['unit_low'] * 1e9:.4f} nV/sqrt(Hz) at "
          f"{hertz(UNIT_SWEEP_HZ[0])} and {unit['unit_high'] * 1e9:.4f} at "
          f"{hertz(UNIT_SWEEP_HZ[1])}, against {unit['expected'] * 1e9:.4f} from 4kTR "
          f"(limit {UNIT_TOLERANCE:.0%}).")
    print(f"- The breakdown lists {len(found)} sources, none negative or NaN, whose squares add "
          f"up to ngspice's total within {noise.BALANCE:.0%}.")
    print(f"- Each of the {units} res_high_po units of the netlist makes noise. Together the "
          f"poly resistors give {poly_share:.1%} of the output noise power from {sweep}.")
    print(f"- The spectrum integrates to {whole * 1e6:.2f} uV rms over {sweep}, against "
          f"{entries[noise.TOTAL] * 1e6:.2f} uV from ngspice (limit {TOTAL_TOLERANCE:.0%}).")
    if poly_flicker:
        print(f"- {len(poly_flicker)} poly resistor entries carry 1/f noise.")
    else:
        print("- The kit's res_high_po has no 1/f noise, so the low band holds the MOS 1/f noise "
              "and the resistors' thermal noise only.")
    print()
    print("Results")
    print("-------")
    print()
    print(f"{'figure':<38}{f'code {MEASURED_CODE}':>8}{f'code {code}, scaled':>18}")
    print(f"{f'spot density at {hertz(SPOT_HZ)} (nV/sqrt(Hz))':<38}{spot * 1e9:8.1f}"
          f"{noise.scale_to_code(spot, code, MEASURED_CODE) * 1e9:18.1f}")
    for (low, high), value in zip(BANDS_HZ, bands):
        label = f"{hertz(low)} to {hertz(high)} (uV rms)"
        print(f"{label:<38}{value * 1e6:8.2f}"
              f"{noise.scale_to_code(value, code, MEASURED_CODE) * 1e6:18.2f}")
    print()
    print(f"Share of the output noise power at code {MEASURED_CODE}, {sweep}")
    print()
    print("block      devices    share %")
    shares = noise.block_shares(found)
    for (block, kind), share in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"{block:<10} {kind:<10} {share * 100:7.2f}")
    print()
    print(f"Density at code {MEASURED_CODE}")
    print()
    print("frequency   nV/sqrt(Hz)")
    decades = int(round(math.log10(bench.NOISE_SWEEP_HZ[1] / bench.NOISE_SWEEP_HZ[0])))
    for step in range(decades + 1):
        frequency = bench.NOISE_SWEEP_HZ[0] * 10 ** step
        value = noise.density_at(run.frequency_hz, run.density, frequency)
        print(f"{hertz(frequency):>9}   {value * 1e9:11.1f}")

    plot(run, code, temp, vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
