# ostrimref datasheet

ostrimref is a trimmed 1.2 V voltage reference hard macro on SKY130 for an always-on domain
that runs straight from a battery cell. It uses only the 5 V g5v0d10v5 MOS, res_high_po
resistors and MIM capacitors. A weak-inversion peaking current mirror makes a core voltage
near 1.105 V with zero tempco close to 27 °C. A unit-matched tap takes 331/400 of it, and a
two-stage Miller amplifier scales the tap to 1.2 V through a feedback divider whose bottom leg
holds a 6-bit binary trim ladder. The trim is set once, at 27 °C and 3.6 V. The macro has no
clock and no logic, and each TRIM pin drives its ladder switch directly.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.5 to 5.5 V, straight from the cell |
| VSS | ground | substrate and every NMOS body |
| VREF | output | 1.2 V after trim |
| TRIM0 to TRIM5 | input | static trim code, TRIM0 the least significant bit. Code 0 gives the lowest VREF and code 63 the highest. |

## Operating range

| Parameter | Range |
|---|---|
| Supply VDD | 2.5 to 5.5 V |
| Temperature | -40 to 125 °C |
| Load on VREF | 10 pF and one CMOS gate, with no DC load |
| TRIM0 to TRIM5 | held at VSS or VDD |
| Trim condition | 27 °C and 3.6 V |

The benches feed VDD through 1 Ω and each TRIM pin through 1 kΩ, and load VREF with 10 pF
and the gate of a W/L 10/1 nfet_g5v0d10v5.

## Electrical characteristics

Apart from the untrimmed VREF and the trim spare, every figure below is taken after the part
was trimmed at 27 °C and 3.6 V with the production code pick. The three corners of the
specification are:

| Corner | Process | Resistors and capacitors | Temperature | VDD |
|---|---|---|---|---|
| tt | tt | typical | 27 °C | 3.6 V |
| slow_cold | ss | high | -40 °C | 2.5 V |
| fast_hot | ff | low | 125 °C | 5.5 V |

VREF, the untrimmed VREF and the trim spare are taken at 27 °C and 3.6 V on each corner's
process, the start-up times at the corner's temperature and the supply that their row names,
and every other figure at the corner's own temperature and supply. The figures come from
these runs:

| Run | Command | Commit | What is simulated |
|---|---|---|---|
| A | `signoff run signoff/ostrimref.toml -j 6` | bdf5d8a | extracted core and ladder, schematic amplifier and start-up leg |
| B1 | `signoff sim -j 2 --out build/sim_current_sc signoff/ostrimref.toml current --corner slow_cold --at temp=-40 --at vdd=2.5` | 5d9a0c5 | as run A |
| B2 | `signoff sim -j 2 --out build/sim_current_fh signoff/ostrimref.toml current --corner fast_hot --at temp=125 --at vdd=5.5` | 5d9a0c5 | as run A |
| C | `make datasheet-plots` | 5d9a0c5 | schematic |
| D | `make noise` | 5d9a0c5 | schematic |
| E | `signoff sim -j 1 --out build/sim_model_CORNER signoff/ostrimref.toml model --corner CORNER`, once for each corner | 2332d1b | as run A for the transistors, and the Verilog-A model fitted from the same blocks |

The netlists, benches and layout scripts are the same at all three commits. Run A is the sign-off
run of the README, which ends in SIGNOFF OPEN with every failure on signoff/pending. The same
run inside `make test` (.ci/run on a clean clone) at commit ffe6fbd printed the figures of
runs A and E again, to the digits of the table.

| Parameter | Condition | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|---|
| VREF after trim (V) | 27 °C, 3.6 V | 1.1952 to 1.2048 | 1.20128 (code 42) | 1.19830 (code 39) | 1.19925 (code 43) | A |
| VREF before trim, code 41 (V) | 27 °C, 3.6 V | | 1.1979 | 1.2050 | 1.1925 | A |
| Trim spare, worst of 16 mismatch samples (%) | 27 °C, 3.6 V | at least 1 | 7.17 | 6.64 | 6.72 | A |
| Tempco, box method (ppm/°C) | -40 to 125 °C | at most 200 (stretch 100) | 16.4 | 14.6 | 50.2 | A |
| Line regulation (mV/V) | 2.5 to 5.5 V | at most 8 | 0.42 | 0.46 | 0.52 | A |
| PSRR at 10 kHz (dB) | 10 pF load | at least 30 (stretch 40) | 46.6 | 41.8 | 46.8 | A |
| Supply current at code 63 (µA) | | at most 16 at tt | 12.35 | 9.17 | 17.28 | A, B1, B2 |
| Start-up time (µs) | 10 µs ramp to 2.5 V, to within 1% | at most 200 | 35.0 | 45.0 | 27.7 | A |
| Start-up time (µs) | 10 µs ramp to 3.6 V and to 5.5 V | at most 200 | 24.7 and 19.6 | 27.2 and 21.6 | 21.7 and 18.0 | A |
| Start-up overshoot (%) | ramps to 2.5, 3.6 and 5.5 V | at most 5 | below 1e-7 | below 1e-7 | below 1e-7 | A |
| Phase margin (°) | 10 pF, worse of codes 0 and 63 | at least 55 | 65.9 | 68.7 | 61.8 | A |
| Loop unity-gain frequency (MHz) | 10 pF, code 63 | | 0.48 | 0.36 | 0.60 | A |
| Model against transistors (mV) | -40 to 125 °C, codes trimmed, 0 and 63 | at most 1.5 | 0.46 | 0.55 | 0.49 | E |

Every binding row and both stretch rows are met at every corner. The PSRR stretch row has the
least margin, 1.8 dB at slow_cold, where the core's share through its mirror gate sets the
total. The specification states the supply current at tt only. Note that at fast_hot the
macro draws 17.3 µA at code 63, where the ladder current is largest.

The schematic records beyond the three corners give:

| Figure | Value | Record |
|---|---|---|
| Trim spare at nine process, resistor, temperature and supply crossings, with 16 samples at sf and fs | worst 2.59% (sf, high resistors, seed 3) | doc/crossings.txt, `make crossings`, spice/ at bdf5d8a |
| Untrimmed VREF over 200 mismatch samples at tt | sigma 0.485%, worst spare 6.66% | doc/mismatch.txt, `make mismatch`, spice/ at 6ed25fd |
| Start-up on 10 µs, 1 ms and 10 ms ramps, after supply dips and after VCORE is pulled low | longest 42.5 µs, largest overshoot 2.1% (slow_cold, after a dip to 1.8 V) | doc/startup_sweep.txt, `make startup-sweep`, spice/ at 6ed25fd |

## Behavioural model

model/ostrimref.va is a Verilog-A model of the macro for OpenVAF (`make model` compiles it into
build/ostrimref.osdi). Its pins are those of the macro, and it gives

    VREF = G(code) · (a · VCORE(T) + VOS(T) + L(T, VDD)) + ripple

with VCORE(T) = A + B·T + C·T·ln T, the amplifier's offset VOS(T) quadratic in temperature,
the supply term L quadratic in (VDD − 3.6 V) with each coefficient quadratic in temperature,
G(code) the ladder's unit-count law with the on-resistance of each closed switch (itself
with temperature and supply terms), and the supply ripple above DC through one pole, built
from an internal node and ddt. A TRIM pin counts as high above half the supply.

ostrimref/model_fit.py fits the coefficients at one corner from three runs of the blocks,
never from the whole macro's VREF: the core alone over temperature and supply, the
amplifier with its ladder fed with VTAP from a source through the tap's own resistance, and
the ladder alone at ten codes. The model bench (benches/model.py, run E) then trims the
transistors once with the production code pick and compares the model with them at that
code and at codes 0 and 63, from −40 to 125 °C, at the corner's supply and at 3.6 V:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Largest difference, model minus transistors (mV), limit 1.5 | 0.46 | 0.55 | 0.49 |
| at the corner's supply / at 3.6 V (mV) | 0.46 / 0.46 | 0.55 / 0.40 | 0.44 / 0.49 |
| Trim code of the transistors / of the model's own pick | 42 / 42 | 39 / 39 | 43 / 43 |
| Model's tempco after its own trim (ppm/°C) | 16.6 | 13.1 | 53.0 |
| Model's PSRR at 10 kHz (dB) | 49.8 | 44.2 | 51.4 |
| VCORE fit, rms residual (mV) | 0.19 | 0.19 | 0.19 |

The model's PSRR at 10 kHz reads 2.4 to 4.6 dB above the transistors' (46.6, 41.8 and
46.8 dB in run A), so it is optimistic on supply ripple: use the transistor figures of the
table above for a ripple budget. The model is fitted per corner; the coefficients that run E
fitted are printed in each corner's command.log under build/sim_model_CORNER.

## Output noise

| Figure at tt, 27 °C, 3.6 V, code 42 | Value | Run |
|---|---|---|
| Spot density at 1 kHz | 535 nV/√Hz | D |
| 0.1 Hz to 10 Hz | 17.2 µV rms | D |
| 10 Hz to 100 kHz | 110 µV rms | D |

These are estimates from a .noise run of the whole macro on the schematic. The run sits at
code 0, where no trim switch is on, because the kit gives a fully-on nfet_g5v0d10v5 negative
thermal noise and .noise would then read low (RP5 in the design review). The result is scaled
by G(42)/G(0) = 1.087 to the trimmed code. The core makes 86% of the output noise power (its
MOS 48%, its resistors 38%), the amplifier 12% and the ladder 2%. The kit's res_high_po has
no 1/f noise, so the low band holds the MOS 1/f noise and the resistors' thermal noise only.
doc/noise.txt holds the run's checks and the spectrum.

![Output noise](output_noise.png)

## Supply steps, brown-out and supply current

These rows come from the benches benches/supply_events.sp, benches/brownout.sp and
benches/current.sp, run by `signoff sim signoff/ostrimref.toml supply_events brownout current`
and `signoff sim signoff/ostrimref_skew.toml startup supply_events brownout current loop`, on
the netlists of spice/, unchanged since commit 0e4fb1b (core and ladder extracted, amplifier and
start-up leg schematic). The skew
configuration adds fs_cold (fs, -40 °C, 5.5 V, low passives) and sf_hot (sf, 125 °C, 2.5 V,
high passives) to the three locked corners. They are not met yet and stand on signoff/pending.

| Figure | Limit | tt | slow_cold | fast_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| Start-up at 2.5 / 3.6 / 5.5 V (µs) | 200 | 35.0 / 24.7 / 19.6 | 45.0 / 27.2 / 21.6 | 27.7 / 21.7 / 18.0 | 32.5 / 19.9 / never | 36.5 / 29.0 / 24.3 |
| 1 V step in 1 µs, worst excursion (%) | 2 | 36.5 | 46.4 | 20.9 | 146.7 | 35.4 |
| 3 V swing in 10 µs, excursion (%) | 2 | 3.26 | 36.7 | 2.47 | 356 | 4.42 |
| Distance from the settled value 50 µs after a step (%) | 0.1 | 0.000 | 0.0001 | 0.000 | 100 | 0.0001 |
| Brown-out peak over final, dip to 1.5 / 2.0 V (%) | 5 | 21.1 / 26.8 | 19.6 / 25.5 | 18.9 / 26.9 | 20.3 / 25.1 | 16.8 / 27.4 |
| Brown-out recovery to 1%, dip to 1.5 / 2.0 V (µs) | 50 | 7.6 / 2.2 | 11.6 / 4.1 | 4.6 / 1.1 | 5.8 / 2.7 | 9.5 / 1.8 |
| Phase margin, worse of codes 0 and 63 (°) | 55 | 65.9 | 68.7 | 61.8 | not measured | 71.0 |

A step of the supply moves VREF because the output device is a PMOS whose gate node x
follows VDD, and the compensation capacitor from x to VREF carries each step onto the output.
doc/supply_event.png shows VREF through a 1 V step from 3.5 V and back at tt
(scripts/plot_supply_event.py, schematic): the step down pulls VREF 0.41 V low before it
recovers in about 5 µs. Users who cannot keep the supply's slope below about 0.1 V/µs should
filter VREF or the supply until the output stage is reworked (doc/design_notes.rst,
"Output stage and hold at five corners").

Supply current at code 63, read from the end of a transient (µA):

| Corner | 2.5 V | 3.6 V | 5.5 V |
|---|---|---|---|
| tt | 11.96 | 12.35 | 13.32 |
| slow_cold | 9.17 | 9.55 | 10.71 |
| fast_hot | 16.06 | 16.47 | 17.28 |
| fs_cold | 11.88 | 12.34 | 75.9, held |
| sf_hot | 11.99 | 12.33 | 13.04 |

The limit is 16 µA at every corner and supply. fast_hot misses it, mostly through the
always-on pull-up chains of the start-up leg and the output hold. At fs_cold and 5.5 V the
hold never lets go, so VREF stays at 0 V, the hold's inverter draws most of the 75.9 µA, and
the supply-step, settling and phase-margin figures there describe a part that did not start.
The start-up, phase-margin and tt supply-current figures of the locked corners come from the
sign-off run of the README, the others from the runs named above.

## Curves

All curves come from run C on the schematic. The title of each plot names the script that
draws it.

VREF after trim against temperature at the three corners, each at its own supply. The box
tempco is 16.5 ppm/°C at tt, 14.2 at slow_cold and 50.9 at fast_hot. At fast_hot the low
resistor card moves the zero-tempco point, and a single-temperature trim cannot remove that
slope (design notes, Open observations).

![VREF against temperature](vref_temperature.png)

VREF after trim against supply at the three corners, each at its own temperature. The line
regulation is 0.42, 0.46 and 0.52 mV/V, and the curves steepen above 5 V.

![VREF against supply](vref_supply.png)

The trim transfer at tt, 27 °C and 3.6 V. The dots are the transistors at every code, and
the line is the law scaled from one measurement at code 41 (1.19801 V). The range runs from
1.10541 V at code 0 to 1.29782 V at code 63. The transistors stay within 0.05 mV (0.0044%) of
the law at every code, and the largest step is 0.458%, from code 62 to 63.

![Trim transfer](trim_transfer.png)

PSRR against frequency at tt after trim (code 42), with a 10 pF load. It is 75 dB at low
frequency and 48.2 dB at 10 kHz, and it falls to its lowest, 12.9 dB, near 1.3 MHz, beyond
the loop's unity gain.

![PSRR against frequency](psrr.png)

Start-up from 10 µs supply ramps at tt, at the untrimmed code 41. VREF settles without
overshoot at 2.5, 3.6 and 5.5 V.

![Start-up](startup.png)

Loop gain at tt with a 10 pF load, from a Tian probe at fb. Code 0 gives 0.55 MHz and 67.7°
of phase margin, code 63 gives 0.48 MHz and 78.5°.

![Loop gain](loop_gain.png)

## Layout

The core and the trim ladder are drawn in Magic from the kit's device generators. The
amplifier and the start-up leg are not drawn. Both drawn blocks were checked by their own
sign-off runs at commit bdf5d8a, which end in SIGNOFF PASS.

| Item | Core | Ladder |
|---|---|---|
| Size | 130.9 × 266.3 µm (34,870 µm²) | 124.4 × 122.6 µm (15,253 µm²) |
| DRC | no violation | no violation |
| LVS | match, 6 ports | match, 9 ports |
| Wiring capacitance | 1,274 fF, of which 61.8 fF on the mirror gate | 627 fF, of which 13.2 fF on fb |
| Command | `signoff run signoff/ostrimref_core.toml` | `signoff run signoff/ostrimref_ladder.toml` |

The peaking pair is one common-centroid array, R1 and R are interdigitated, and every
ladder segment has its centroid at the centre of the array.

![Core layout](ostrimref_core_layout.png)

![Ladder layout](ostrimref_ladder_layout.png)

## Trimming

Each part is trimmed once, at 27 °C and 3.6 V:

1. Power the part with the TRIM pins at code 41 (TRIM0, TRIM3 and TRIM5 high) and measure VREF.
2. Run `python3 -m ostrimref.trim` on the measurement. It picks the code whose VREF the law puts
   nearest 1.2 V.
3. Set the TRIM pins to that code and measure VREF again. It must lie within ±0.4% of 1.2 V.

A measurement file holds one `name = value` line each for `code`, `vref_v`, `temp_c` and
`vdd_v`; doc/trim.md describes it in full. The command's exit status is 0 for a pass, 1 for
a trim failure (clamped at code 0 or 63, or a second reading outside ±0.4%) and 2 for a file
that is missing, garbled or not taken at 27 ± 2 °C and 3.6 ± 0.02 V, in which case it writes
nothing.

`make trim-yield` (scripts/trim_yield.py, doc/trim_yield.txt) trims 10,000 model dies with
this procedure. Each die takes its untrimmed VREF from the spread of the crossing sweep and
the 200-sample record, its own ladder unit mismatch and switch resistance, and a meter error
of up to ±0.5 mV: all 10,000 land within ±0.4% of 1.2 V, the worst at +0.243%.

The law scales the measured VREF by G(code)/G(41), with G(code) = 1 + 26/Rbot and Rbot in ladder
units. Rbot counts the 62 fixed units, the units of every open segment (1, 2, 4, 8, 16 and 32
for TRIM0 to TRIM5) and 0.0243 units (101.9 Ω) for each switch that is on. For example, the tt
schematic reads 1.19801 V at code 41 and gets code 42, which the law puts at 1.20142 V. A
part whose 1.2 V lies outside the trim range is clamped at code 0 or 63 and reported as a trim
failure.

## Open items

signoff/pending holds what is not met:

| Item | State |
|---|---|
| Planted fault hold_switch_removed | not caught, because without the switch that lifts hi during the hold the part still starts on 10 µs and 1 ms ramps at every corner, as Cg pulls nd down on the ramp and starts the cascodes. It stays in the configuration as a listed miss. |
| Start-up at fs_cold | the output hold never lets go at fs, -40 °C, and VREF stays at 0 V |
| Supply steps and swing | up to 46% on a 1 V step in 1 µs and 37% on a 3 V swing in 10 µs |
| Brown-out peak | 19% to 27% over final after a dip to 1.5 or 2.0 V |
| Supply current at fast_hot | 16.1 to 17.3 µA against 16 µA |
| Parts not built | the supply lockout hold, an output stage for supply steps, a start-up leg with no standing current, the hold-margin record and its planted fault, and the core's metal ground return |

Every binding and stretch row of the specification is met at every corner in run A and the
model row in run E. The amplifier and the start-up leg are not drawn, so signoff labels the
rows "met on the schematic": their figures count the extracted core and ladder but no
wiring of the amplifier or of the start-up leg.
