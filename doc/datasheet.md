# ostrimref datasheet

ostrimref is a trimmed 1.2 V voltage reference hard macro on SKY130 for an always-on domain
that runs straight from a battery cell. It uses only the 5 V g5v0d10v5 MOS, res_high_po
resistors and MIM capacitors. A weak-inversion peaking current mirror makes a core voltage
near 1.105 V with zero tempco close to 27 °C. A unit-matched tap takes 331/400 of it, and a
two-stage Miller amplifier scales the tap to 1.2 V through a feedback divider whose bottom leg
holds a 6-bit binary trim ladder. The trim is set once, at 27 °C and 3.6 V. A start-up leg
kicks the core out of its zero-current state and lets go once a detector reads the core's
current, as ID·R, above about half its running value. The macro has no clock and no logic,
and each TRIM pin drives its ladder switch directly.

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

VREF after trim, the tempco, the line regulation, the PSRR and the model's agreement are
taken after the part was trimmed at 27 °C and 3.6 V with the production code pick. The
start-up, supply-step and brown-out figures are taken at code 41, the supply current at code
63, and the phase margin, gain margin and unity-gain frequency at codes 0 and 63. The
untrimmed VREF is read at code 41 and the trim spare from codes 0 and 63. The three corners
of the specification are:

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
| A | `signoff sim -j 4 signoff/ostrimref.toml accuracy tempco line psrr current startup loop supply_events brownout trimrange model` | f9665d5 | extracted core and ladder, schematic amplifier and start-up leg, and the Verilog-A model fitted from the same blocks |
| A2 | `signoff sim -j 8 signoff/ostrimref_skew.toml startup supply_events brownout current loop` | f9665d5 | as run A, at fs_cold, sf_cold and sf_hot |
| C | `make datasheet-plots` | 72c167d | schematic |
| C2 | `python3 scripts/plot_startup.py` (part of `make plots`) | f9665d5 | schematic |
| D | `make noise` | 6cac83f | schematic |
| H | `make hold-margin HOLD_SAMPLES=100` | 7defd6c | schematic, 100 mismatch samples a corner |

| Parameter | Condition | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|---|
| VREF after trim (V) | 27 °C, 3.6 V | 1.1952 to 1.2048 | 1.20019 (code 42) | 1.20082 (code 40) | 1.20163 (code 44) | A |
| VREF before trim, code 41 (V) | 27 °C, 3.6 V | | 1.1968 | 1.2041 | 1.1912 | A |
| Trim spare, worst of 16 mismatch samples (%) | 27 °C, 3.6 V | at least 1 | 6.58 | 6.00 | 6.17 | A |
| Tempco, box method (ppm/°C) | -40 to 125 °C | at most 200 (stretch 100) | 18.9 | 7.0 | 53.7 | A |
| Line regulation (mV/V) | 2.5 to 5.5 V | at most 8 | 0.19 | 0.31 | 0.10 | A |
| PSRR at 10 kHz (dB) | 10 pF load | at least 30 (stretch 40) | 52.6 | 46.0 | 55.7 | A |
| Supply current at code 63 (µA) | corner's own supply | at most 16 (stretch 10 at tt) | 10.37 | 6.98 | 15.69 | A |
| Start-up time (µs) | 10 µs ramp to 2.5 V, to within 1% | at most 200 | 68.4 | 84.6 | 55.7 | A |
| Start-up time (µs) | 10 µs ramp to 3.6 V and to 5.5 V | at most 200 | 61.9 and 58.2 | 72.7 and 65.3 | 50.8 and 48.3 | A |
| Start-up overshoot (%) | ramps to 2.5, 3.6 and 5.5 V | at most 5 | 0 | 0.24 | 0 | A |
| Phase margin (°) | 10 pF, worse of codes 0 and 63 | at least 55 | 80.2 | 70.2 | 82.7 | A |
| Gain margin (dB) | 10 pF, worse of codes 0 and 63 | | 14.7 | 16.0 | 13.5 | A |
| Loop unity-gain frequency (MHz) | 10 pF, code 63 | | 0.12 | 0.08 | 0.17 | A |
| Model against transistors (mV) | -40 to 125 °C, codes trimmed, 0 and 63 | at most 1.5 | 0.49 | 0.56 | 0.54 | A |

Every binding row and both locked stretch rows are met at every corner. The 10 µA stretch row
on supply current at tt reads 10.37 µA and is not met. At fast_hot the macro draws 15.69 µA
at code 63 and 5.5 V, where the ladder current is largest.

The schematic records beyond the three corners give:

| Figure | Value | Record |
|---|---|---|
| Trim spare at process, resistor, temperature and supply crossings, with 16 samples at sf and fs | worst 2.41% (sf, high resistors, seed 16); no miss | doc/crossings.txt, `make crossings`, spice/ at f9665d5 |
| Start-up at sf, -40 °C, 2.5 V, low and typical passives, and 16 mismatch samples with typical passives | 65 µs and 76 µs; 73 to 81 µs over the samples | doc/crossings.txt, `make crossings`, spice/ at f9665d5 |
| Untrimmed VREF over 200 mismatch samples at tt | sigma 0.592%, worst spare 6.18% (seed 54) | doc/mismatch.txt, `make mismatch`, spice/ at 71a3a2e |
| Start-up on 10 µs, 1 ms and 10 ms ramps, after supply dips and after VCORE is pulled low, at six corners | longest 84.2 µs, peak at most 3.4% over final (sf_cold, 10 ms ramp); 22 misses in 192 phases, all slow tails of VREF with VCORE settled | doc/startup_sweep.txt, `make startup-sweep`, spice/ at f9665d5 |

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
the ladder alone at ten codes. The model bench (benches/model.py, run A) then trims the
transistors once with the production code pick and compares the model with them at that
code and at codes 0 and 63, from −40 to 125 °C, at the corner's supply and at 3.6 V:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Largest difference, model minus transistors (mV), limit 1.5 | 0.49 | 0.56 | 0.54 |
| at the corner's supply / at 3.6 V (mV) | 0.49 / 0.49 | 0.56 / 0.43 | 0.49 / 0.54 |
| Trim code of the transistors / of the model's own pick | 42 / 42 | 40 / 40 | 44 / 44 |
| Model's tempco after its own trim (ppm/°C) | 20.3 | 7.3 | 55.1 |
| Model's PSRR at 10 kHz (dB) | 54.2 | 60.5 | 67.6 |
| VCORE fit, rms residual (mV) | 0.19 | 0.19 | 0.19 |

The model's PSRR at 10 kHz reads 1.6 to 14.5 dB above the transistors' (52.6, 46.0 and
55.7 dB in run A), so it is optimistic on supply ripple: use the transistor figures of the
table above for a ripple budget.

The parameter defaults in model/ostrimref.va are placeholders and not a fit, so without a
corner's card the model has no temperature or supply term. The model bench prints each
corner's fitted card (a .model line) in its log. For the tt card, for example:

    make layout model
    signoff sim signoff/ostrimref.toml model --corner tt
    grep '^\.model' build/signoff/ostrimref.sim.model/spec/model/tt/command.log

The run takes about 8 minutes on one thread.

## Output noise

| Figure at tt, 27 °C, 3.6 V, code 42 | Value | Run |
|---|---|---|
| Spot density at 1 kHz | 617 nV/√Hz | D |
| 0.1 Hz to 10 Hz | 21.4 µV rms | D |
| 10 Hz to 100 kHz | 88.3 µV rms | D |

These are estimates from a .noise run of the whole macro on the schematic. The run sits at
code 0, where no trim switch is on, because the kit gives a fully-on nfet_g5v0d10v5 negative
thermal noise and .noise would then read low (RP5 in the design review). The result is scaled
by G(42)/G(0) = 1.087 to the trimmed code. The amplifier's MOS make 52% of the output noise
power, the core's MOS 28% and the core's resistors 17%. The kit's res_high_po has no 1/f
noise, so the low band holds the MOS 1/f noise and the resistors' thermal noise only.
doc/noise.txt holds the run's checks and the spectrum.

![Output noise](output_noise.png)

## Supply steps, brown-out and supply current

These rows come from benches/supply_events.sp, benches/brownout.sp, benches/current.sp,
benches/startup.sp and benches/loop.sp in runs A and A2. Run A2 adds fs_cold (fs, -40 °C,
5.5 V, low passives), sf_cold (sf, -40 °C, 2.5 V, low passives) and sf_hot (sf, 125 °C,
2.5 V, high passives) to the three locked corners.

| Figure | Limit | tt | slow_cold | fast_hot | fs_cold | sf_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| Start-up at 2.5 / 3.6 / 5.5 V (µs) | 200 | 68.4 / 61.9 / 58.2 | 84.6 / 72.7 / 65.3 | 55.7 / 50.8 / 48.3 | 67.0 / 60.1 / 54.7 | 66.1 / 48.5 / 44.8 | 84.5 / 78.5 / 76.1 |
| Start-up peak over final, worst supply (%) | 5 | 0 | 0.24 | 0 | 3.05 | 0 | 0 |
| 1 V step in 1 µs, worst excursion (%) | 2 | 0.90 | 1.39 | 0.63 | 1.29 | 1.02 | 0.79 |
| 3 V swing in 10 µs, excursion (%) | 2 | 0.73 | 0.97 | 0.59 | 0.94 | 0.73 | 0.65 |
| Distance from the settled value 50 µs after an event (%) | 0.1 | 0.019 | 0.045 | 0.007 | 0.008 | 0.005 | 0.046 |
| Brown-out peak over final, dip to 1.5 / 2.0 V (%) | 5 | 0.00 / 0.31 | 0.00 / 0.52 | 0.00 / 1.09 | 2.14 / 2.40 | 0.22 / 2.26 | 0.00 / 0.10 |
| Brown-out recovery to 1%, dip to 1.5 / 2.0 V (µs) | 50 | 26.2 / 22.3 | 35.1 / 38.5 | 21.9 / 0.1 | 32.4 / 31.5 | 19.5 / 22.0 | 39.3 / 15.2 |
| Phase margin, worse of codes 0 and 63 (°) | 55 | 80.2 | 70.2 | 82.7 | 70.6 | 68.4 | 85.6 |
| Gain margin, worse of codes 0 and 63 (dB) | | 14.7 | 16.0 | 13.5 | 13.6 | 14.7 | 15.7 |

The steps are 1 V in 1 µs up and down between 2.5 and 3.5, 3.5 and 4.5, and 4.5 and 5.5 V,
and 3 V in 10 µs both ways between 2.5 and 5.5 V. The excursion is taken against VREF before
each event, and the settling 50 µs after it against the value VREF settles to at the new
supply. The output device is an NMOS whose gate node x is referred to VSS, so a supply step
reaches VREF only through the PMOS source's output resistance and the core.
doc/supply_event.png shows VREF through a 1 V step from 3.5 V and back at tt (run C).

The brown-out dips from 3.6 V to 1.5 or 2.0 V for 20 µs with 1 µs edges. Below its trip point
the supply lockout holds VREF at VSS, so VREF falls during the dip, and the peak is taken over
its final value from the start of the dip. At fast_hot the dip to 2.0 V does not trip the
lockout: VREF is back within 1% 0.1 µs after the return, where a held part takes about 20 µs,
and it moves by 1.09% at most.

Supply current at code 63, read from the end of a transient (µA):

| Corner | 2.5 V | 3.6 V | 5.5 V |
|---|---|---|---|
| tt | 10.04 | 10.37 | 10.95 |
| slow_cold | 6.98 | 7.25 | 7.81 |
| fast_hot | 14.66 | 15.04 | 15.69 |
| fs_cold | 8.85 | 9.19 | 9.89 |
| sf_cold | 9.65 | 10.02 | 10.68 |
| sf_hot | 11.06 | 11.36 | 11.87 |

The limit is 16 µA at every corner and supply. fast_hot binds, because the amplifier's bias
is PTAT and the ladder's current is set by the resistor corner.

### Output hold

Below its trip point a supply lockout holds VREF at VSS. It asserts whatever the core does,
needs no bias to do so, and lets go once four whole bias units of the core's current outrun
a keeper of 24 long PMOS in series. Run H gives, over 100 mismatch samples at each point:

| Figure | fs_cold, 5.5 V | slow_cold, 2.5 V |
|---|---|---|
| Falling trip point, mean and range (V) | 2.097, 2.057 to 2.126 | 2.176, 2.134 to 2.207 |
| Rising trip point, mean and range (V) | 2.234, 2.208 to 2.264 | 2.316, 2.287 to 2.348 |
| Hysteresis, mean (V) | 0.137 | 0.139 |
| Bias units over the keeper, mean and lowest | 6.72, 6.23 | 47.6, 44.1 |

Every sample released after a 10 µs ramp, asserted again in a slow dip below its trip point
and let go once the supply returned. The trip points are read on a sweep of 2.5 mV/µs and
include the lockout's delay. Once released at 5.5 V, the lockout and the hold draw 19 nA
(fs_cold) to 72 nA (fast_hot) against their budget of 0.3 µA, almost all of it in the supply
sense and its three comparator copies (an operating-point probe of the schematic at code 63
at the five corners, whose deck was not kept).

The lockout's release asks only that four bias units outrun the keeper, which a small part of
the core's current does. On slow ramps the start-up leg kicks until ID·R passes about half
its running value, so the core does not wait in its low-current state: on 10 ms ramps at
fs_cold, slow_cold and sf_cold it reaches full current at 2.07 to 2.17 V, and VREF peaks at
most 3.4% over final (doc/startup_sweep.txt and its coarse survey).

## Curves

The curves come from run C on the schematic, and the start-up curve from run C2. The title
of each plot names the script that draws it.

VREF after trim against temperature at the three corners, each at its own supply. The box
tempco is 19.5 ppm/°C at tt, 6.7 at slow_cold and 54.4 at fast_hot. At fast_hot the low
resistor card moves the zero-tempco point, and a single-temperature trim cannot remove that
slope (design notes, Open observations).

![VREF against temperature](vref_temperature.png)

VREF after trim against supply at the three corners, each at its own temperature. The line
regulation is 0.19, 0.30 and 0.10 mV/V.

![VREF against supply](vref_supply.png)

The trim transfer at tt, 27 °C and 3.6 V. The dots are the transistors at every code, and
the line is the law scaled from one measurement at code 41 (1.19693 V). The range runs from
1.10443 V at code 0 to 1.29659 V at code 63. The transistors stay within 0.09 mV (0.007%) of
the law at every code, and the largest step is 0.458%, from code 62 to 63.

![Trim transfer](trim_transfer.png)

PSRR against frequency at tt after trim (code 42), with a 10 pF load. It is 83.7 dB at
10 Hz and 55.6 dB at 10 kHz, and it falls to its lowest, 33.0 dB, near 0.8 MHz.

![PSRR against frequency](psrr.png)

Start-up from 10 µs supply ramps at tt, at the untrimmed code 41 (run C2). VREF settles
within 1% at 67.5, 61.3 and 57.7 µs at 2.5, 3.6 and 5.5 V, without overshoot. The start is
not monotonic: about 5 to 17 µs after the ramp VREF rises to 0.45 to 0.49 V for 3 to 4 µs
and falls back to 0 V before it rises to its final value, and VCORE swings up to 1.42 V
during the ramp to 5.5 V. Both happen below the final value and within the start-up time
(design notes, Open observations).

![Start-up](startup.png)

Loop gain at tt with a 10 pF load, from a Tian probe at fb. Code 0 gives 148 kHz, 84.0° of
phase margin and 14.5 dB of gain margin, code 63 gives 118 kHz, 80.6° and 18.2 dB.

![Loop gain](loop_gain.png)

VREF through a 1 V supply step from 3.5 to 4.5 V in 1 µs and back, at tt. The rise lifts VREF
by 7.5 mV (0.62%) and the fall pulls it down by 9.2 mV (0.77%), and 50 µs later it lies
within 0.003% of its settled value.

![Supply event](supply_event.png)

## Layout

The core and the trim ladder are drawn in Magic from the kit's device generators. The
amplifier and the start-up leg are not drawn. Both drawn blocks were checked by their own
sign-off runs, the core at commit f9665d5 and the ladder at commit bdf5d8a, which end in
SIGNOFF PASS.

| Item | Core | Ladder |
|---|---|---|
| Size | 130.9 × 266.3 µm (34,870 µm²) | 124.4 × 122.6 µm (15,253 µm²) |
| DRC | no violation | no violation |
| LVS | match, 8 ports | match, 9 ports |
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
of up to ±0.5 mV: all 10,000 land within ±0.4% of 1.2 V, the worst at -0.247% (ff with
high resistors).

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
| Planted faults cc_without_rz, hold_switch_removed and hold_sink_one_unit | not caught by any row on this output stage, and kept in the configurations as listed misses |
| Supply-current stretch row | 10.37 µA at tt, 3.6 V, against 10 µA (a stretch row, which gates nothing) |
| Start-up sweep settling | slow tails of 0.1 to 1.7 mV after VCORE is pulled low, and of 0.2 mV at the end of a 1 ms ramp at sf_cold |
| Hold release | the lockout lets go on a few percent of the core's current, not on its full current |
| Paused-ramp bench | not built; the 10 ms ramps of the start-up sweep stand in for it |
| Monotonic start-up | VREF pulses to 0.45 to 0.49 V under the hold before its rise (run C2); no row reads it |
| Part not built | the core's metal ground return, which comes with the top cell |

Every binding row and both locked stretch rows are met at every corner in run A, and every
project row at all six corners in runs A and A2. The amplifier and the start-up leg
are not drawn, so signoff labels the rows "met on the schematic": their figures count the
extracted core and ladder but no wiring of the amplifier or of the start-up leg.
