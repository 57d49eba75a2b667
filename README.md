# ostrimref

ostrimref is a trimmed 1.2 V voltage reference hard macro for the battery-side always-on
domain of a power-management chip. It runs straight from the cell (VDD 2.5 to 5.5 V, -40 to
125 °C) on SKY130, with the 5 V g5v0d10v5 MOS, res_high_po resistors and MIM capacitors.

A weak-inversion peaking current mirror makes a core voltage VCORE with zero tempco near 27 °C.
A unit-matched divider takes VTAP = a·VCORE from it, and a two-stage Miller amplifier scales VTAP
to 1.2 V through a feedback divider whose bottom leg holds a 6-bit binary trim ladder. The trim
is set once, at 27 °C and 3.6 V, and scales the output, so a constant error of the core is
removed without adding slope. The macro has no logic: each TRIM pin drives its ladder switch
directly. A start-up leg kicks the core out of its zero-current state and lets go once a
detector reads the core's current, as ID·R, above about half its running value. Below a
supply trip point of about 2.2 V a lockout inside the amplifier holds VREF at VSS, and it
lets go only once the core's bias current reaches the amplifier.

```
   VDD ──┬───────────────┬──────────────────────────┬────────────────┐
         │               │                          │                │
   ┌─────┴──────┐  ┌─────┴───────────┐     ┌────────┴───────┐        │
   │  start-up  │─►│      core       │ibias│   amplifier    │        │
   │ kick, sense│  │ peaking mirror, ├────►│ 2-stage Miller ├────────┼──► VREF
   │ ID·R detect│◄─┤ R, R1, tap      │vtap │ + (NMOS in) -  │        │
   │ cut-off    │  │ a, b to start-up│     │ supply lockout │        │
   └────────────┘  └────────┬────────┴────►└───────────▲────┘        │
                            │                       fb │   ┌─────────┴───┐
                            │                          └───┤   ladder    │◄── TRIM[5:0]
   VSS ─────────────────────┴──────────────────────────────┤ Rtop, Rbot, │
                                                           │ 6 segments  │
                                                           └─────────────┘
```

doc/datasheet.md is the datasheet: pins, operating range, the electrical table after trim at
the three corners, the main curves, the output noise estimate, the behavioural model, the
layout views and how to trim.

## Results

The figures below come from `signoff sim` runs of the netlists in spice/ at commit f9665d5,
which simulate the core and the ladder from their extracted layouts (device parameters and
wiring capacitance) and the amplifier and the start-up leg from their schematics, since those
two leaves are not drawn yet:

- Locked corners: `signoff sim -j 4 signoff/ostrimref.toml accuracy tempco line psrr current
  startup loop supply_events brownout trimrange model`.
- Skew corners: `signoff sim -j 8 signoff/ostrimref_skew.toml startup supply_events brownout
  current loop`.

The previous design's table also had a column with every leaf simulated from its schematic.
That run was not repeated for this design. The sign-off run of `make test` (.ci/run) writes
its extracted figures to build/signoff/ostrimref/spec/values.csv.

The benches that report a row after trim first trim the part at 27 °C and 3.6 V with the
code pick of ostrimref/trim.py. The start-up, supply-step and brown-out rows run at code 41,
the supply current at code 63 and the loop at codes 0 and 63. The accuracy and trim-range
rows are taken at 27 °C and 3.6 V at each corner's process, the start-up rows at the
supplies they name, and the others at the corner's own supply and temperature (slow_cold
-40 °C and 2.5 V, tt 27 °C and 3.6 V, fast_hot 125 °C and 5.5 V).

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| VREF after trim (V) | 1.1952 to 1.2048 | 1.20019 (code 42) | 1.20082 (40) | 1.20163 (44) | accuracy |
| VREF untrimmed, code 41 (V) | | 1.1968 | 1.2041 | 1.1912 | accuracy |
| Tempco, box, -40 to 125 °C (ppm/°C) | 200 (stretch 100) | 18.9 | 7.0 | 53.7 | tempco |
| Line regulation, 2.5 to 5.5 V (mV/V) | 8 | 0.19 | 0.31 | 0.10 | line |
| PSRR at 10 kHz (dB) | 30 (stretch 40) | 52.6 | 46.0 | 55.7 | psrr |
| PSRR, core's share / amplifier's share (dB) | | 52.8 / 82.1 | 46.3 / 75.0 | 51.4 / 58.5 | psrr |
| Supply current at code 63, 3.6 V (µA) | 16 (stretch 10), tt only | 10.37 | | | current |
| Start-up after a 10 µs ramp to 2.5 V (µs) | 200 | 68.4 | 84.6 | 55.7 | startup |
| Start-up at 3.6 V / 5.5 V, project row (µs) | 200 | 61.9 / 58.2 | 72.7 / 65.3 | 50.8 / 48.3 | startup |
| VREF peak over final at 2.5, 3.6 and 5.5 V, project row (%) | 5 | 0 | 0.24 | 0 | startup |
| Phase margin, worse of codes 0 and 63 (°) | 55 | 80.2 | 70.2 | 82.7 | loop |
| Gain margin, worse of codes 0 and 63 (dB) | | 14.7 | 16.0 | 13.5 | loop |
| Loop unity-gain frequency, code 63 (MHz) | | 0.12 | 0.08 | 0.17 | loop |
| Trim spare, worst of 16 mismatch samples (%) | 1 | 6.58 | 6.00 | 6.17 | trimrange |
| Model against transistors, -40 to 125 °C (mV) | 1.5 | 0.49 | 0.56 | 0.54 | model |

Every binding row and both locked stretch rows are met at every corner. The project's own
stretch row on supply current, 10 µA at tt, reads 10.37 µA and stands on signoff/pending.

The macro is also judged at three skew corners and on a moving supply.
signoff/ostrimref_skew.toml adds fs_cold (fs, -40 °C, 5.5 V, low passives), sf_cold (sf,
-40 °C, 2.5 V, low passives, where the core has a low-current state that the start-up leg
must leave) and sf_hot (sf, 125 °C, 2.5 V, high passives), and signoff/ostrimref.toml
carries the same project rows at the three locked corners:

| Row | Limit | tt | slow_cold | fast_hot | fs_cold | sf_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| Start-up at 2.5 / 3.6 / 5.5 V (µs) | 200 | 68.4 / 61.9 / 58.2 | 84.6 / 72.7 / 65.3 | 55.7 / 50.8 / 48.3 | 67.0 / 60.1 / 54.7 | 66.1 / 48.5 / 44.8 | 84.5 / 78.5 / 76.1 |
| Start-up peak over final, worst supply (%) | 5 | 0 | 0.24 | 0 | 3.05 | 0 | 0 |
| 1 V step in 1 µs, worst excursion (%) | 2 | 0.90 | 1.39 | 0.63 | 1.29 | 1.02 | 0.79 |
| 3 V swing in 10 µs, excursion (%) | 2 | 0.73 | 0.97 | 0.59 | 0.94 | 0.73 | 0.65 |
| Distance from the settled value 50 µs after an event (%) | 0.1 | 0.019 | 0.045 | 0.007 | 0.008 | 0.005 | 0.046 |
| Brown-out peak over final, dip to 1.5 / 2.0 V (%) | 5 | 0.00 / 0.31 | 0.00 / 0.52 | 0.00 / 1.09 | 2.14 / 2.40 | 0.22 / 2.26 | 0.00 / 0.10 |
| Brown-out recovery to 1%, dip to 1.5 / 2.0 V (µs) | 50 | 26.2 / 22.3 | 35.1 / 38.5 | 21.9 / 0.1 | 32.4 / 31.5 | 19.5 / 22.0 | 39.3 / 15.2 |
| Supply current at code 63, 2.5 / 3.6 / 5.5 V (µA) | 16 | 10.04 / 10.37 / 10.95 | 6.98 / 7.25 / 7.81 | 14.66 / 15.04 / 15.69 | 8.85 / 9.19 / 9.89 | 9.65 / 10.02 / 10.68 | 11.06 / 11.36 / 11.87 |
| Phase margin, worse of codes 0 and 63 (°) | 55 | 80.2 | 70.2 | 82.7 | 70.6 | 68.4 | 85.6 |

Every row is met at all six corners. The 1 V step at slow_cold, 1.39% against 2%, has the
least to spare. doc/datasheet.md gives the hold's trip points and margin, and
doc/design_notes.rst the attempts that led to this output stage.

Records of the schematic, each written by the script named at its top, which also names the
commit it ran at:

| Record | Target | What it holds |
|---|---|---|
| doc/hold_margin.txt | `make hold-margin` | the output hold over 100 fixed-seed mismatch samples each at fs_cold 5.5 V and slow_cold 2.5 V: release after a 10 µs ramp, assertion on a slow dip, both trip points and the bias units' margin over the keeper (`make hold-margin HOLD_SAMPLES=100`; the default is 200) |
| doc/crossings.txt | `make crossings` | trim range, loop, start-up and line at process, passive, temperature and supply crossings, with sf and fs at -40 and 125 °C with 2.5 and 5.5 V, 16 mismatch samples of the trim spare at sf and fs, and 16 mismatch samples of the start-up at sf, -40 °C, 2.5 V |
| doc/mismatch.txt | `make mismatch` | 200 fixed-seed samples at tt: untrimmed VREF, trim range and spare, with mean, sigma and worst |
| doc/startup_sweep.txt | `make startup-sweep` | start-up on 10 µs, 1 ms and 10 ms ramps, after dips to 1.0 and 1.8 V and after VCORE is pulled low, at the six corners, the slow ramps handed over by .ic across the start |
| doc/tempco_split.txt | `make tempco-split` | untrimmed tempco with the MOS and resistor corners taken apart, at 3.6 and 5.5 V, on the previous amplifier (not re-run) |
| doc/psrr_sweep.txt | `make psrr-sweep` | PSRR after trim from 10 Hz to 10 MHz at tt |
| doc/operating_point.txt | `make operating-point` | VCORE, VTAP, ID, VREF and supply current at each corner, and the substrate current of every MOS above 2 V at 5.5 V |
| doc/noise.txt | `make noise` | output noise estimate at tt and its sources |
| doc/core_fit.txt | `make fit` | least-squares fit of the core at tt |
| doc/ladder_switches.txt | `make ladder-switches` | switch on-resistance and leakage |
| doc/trim_yield.txt | `make trim-yield` | 10,000 model dies trimmed by the production procedure, each with its own ladder mismatch and switch resistance, against the ±0.4% accuracy row |

The hold-margin record holds no miss: every sample released, asserted in the dip and let go
again, with trip points of 2.06 to 2.21 V falling and 2.21 to 2.35 V rising and the four
bias units at least 6.2 times the keeper (fs_cold). The crossings hold no miss. Their worst
trim spare is 2.41% (sf with high resistors, seed 16), and at sf, -40 °C, 2.5 V the part
starts in 65 µs with low passives, in 76 µs with typical ones, and in 73 to 81 µs in each of
the 16 mismatch samples. The start-up sweep holds 22 misses in 192 phases, every one a slow
tail of VREF with VCORE settled: after VCORE is pulled low at tt, slow_cold, sf_cold and
sf_hot, and at the end of the 1 ms ramp to 2.5 V at sf_cold. VREF peaks at most 3.4% over
final (sf_cold, 10 ms ramp), and the longest start-up is 84.2 µs. The mismatch record
(spice/ at 71a3a2e) and the trim yield (model at dfeb351) were not run again with this
start-up leg. In them all 200 samples start, with the untrimmed VREF spread at 0.59% (one
sigma) and the worst spare 6.18%, and all 10,000 model dies land within ±0.4% (worst
-0.247%, ff with high resistors). signoff/pending lists the misses.

Plots, each made on the schematic by the script named in its title, at commit 5868c33 or
72c167d but for doc/startup.png (start-up from 10 µs ramps to 2.5, 3.6 and 5.5 V at tt),
which comes from f9665d5: doc/vref_temperature.png (trimmed VREF against temperature at tt,
slow_cold and fast_hot), doc/loop_gain.png (loop gain and phase at codes 0 and 63 at tt),
doc/psrr.png (PSRR after trim from 10 Hz to 10 MHz at tt) and doc/supply_event.png (VREF
through a 1 V supply step from 3.5 V and back at tt).

doc/datasheet.md gathers the figures after trim, every curve (with VREF against supply and
the trim transfer) and the output noise estimate of doc/noise.txt.

doc/design_review.rst holds the project's table of the review findings (DR1 to DR9, RV1 to
RV14, RP1 to RP5, RQ1 to RQ5) with the run that covers each, and doc/design_notes.rst the
design failures met along the way.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.5 to 5.5 V, straight from the cell |
| VSS | ground | substrate and every NMOS body |
| VREF | output | 1.2 V after trim, into 10 pF and a CMOS gate |
| TRIM0 to TRIM5 | input | static trim code at VDD-referred levels; code 0 gives the lowest VREF and code 63 the highest |

## Design

| Item | Value (tt, 27 °C, 3.6 V) | Source |
|---|---|---|
| VCORE | 1.105 V | scripts/fit_core.py, doc/core_fit.txt |
| Tap ratio a | 331/400 = 0.8275 (VTAP 0.915 V) | same |
| R1/R | 24/8 = 3.00 (least-squares optimum 2.96) | same |
| K3/K2 | 8 (16 and 2 units of W/L 16/8) | spice/ostrimref_core.spice |
| ID | 0.85 µA | scripts/fit_core.py |
| Gain at code 41 | 1.309, from 1.208 (code 0) to 1.418 (code 63) | ostrimref/ladder.py |
| Step from code 62 to 63 | 0.46% | trimrange bench |

The leaves are hand-written SPICE subcircuits in spice/, with the reason for each size beside
the device. The resistor strings of the core and the whole ladder are typed out by
scripts/gen_core_strings.py and scripts/gen_ladder.py from the unit counts in ostrimref/core.py
and ostrimref/ladder.py. The same counts give the trim law that ostrimref/trim.py uses to pick
the code from one measurement. doc/design_review.rst holds the review of the plan and
doc/design_notes.rst the design failures met along the way.

## Trim

Each part is trimmed once, at 27 °C and 3.6 V. VREF is read at code 41, and
`python3 -m ostrimref.trim FIRST.meas` picks the code with the exact law and writes it to a
code file. `python3 -m ostrimref.trim FIRST.meas --check SECOND.meas` checks the reading at
that code against ±0.4% of 1.2 V. The exit status is 0 for a pass, 1 for a trim failure
(clamped at code 0 or 63, or outside ±0.4%) and 2 for a measurement file that is missing,
garbled or not taken at the trim condition, in which case nothing is written. doc/trim.md
gives the file format. The command benches pick the code with the same function.

## Model

model/ostrimref.va is a Verilog-A model of VREF(T, VDD, code) for OpenVAF, with a supply
ripple path of one pole; `make model` compiles it into build/ostrimref.osdi, which the
sign-off configuration loads, and `make test` builds it from source. ostrimref/model_fit.py
fits its coefficients at each corner from runs of the blocks (the core alone, the amplifier
with its ladder fed with VTAP through the tap's resistance, and the ladder alone), never from
the whole macro's VREF. The model bench (benches/model.py) trims the transistors once with
the production code pick and compares the model with them at that code and at codes 0 and 63,
from -40 to 125 °C, at the corner's supply and at 3.6 V. It prints the model's own code,
tempco and PSRR beside the row without gating on them. doc/datasheet.md gives the figures.

The parameter defaults in model/ostrimref.va are placeholders and not a fit, so without a
corner's card the model has no temperature or supply term. The model bench prints each
corner's fitted card (a .model line) in its log: after `make layout model`, `signoff sim
signoff/ostrimref.toml model --corner tt` writes the tt card to
build/signoff/ostrimref.sim.model/spec/model/tt/command.log.

## Layout

The core and the trim ladder are drawn by layout/ostrimref_core.tcl and
layout/ostrimref_ladder.tcl in batch Magic. Each places the kit's device generators from a
placement table, wires them explicitly on metal, labels every port on metal in the top cell,
and writes build/layout/CELL.gds. `make layout` runs both, and `make test` runs it before
sign-off; nothing built is committed. doc/ostrimref_core_layout.png and
doc/ostrimref_ladder_layout.png show them (scripts/plot_layout.py, `make layout-plots`).

The core: M2 and M3 stand common-centroid in one array of their 16/8 unit with dummies at
the ends; R1 and R are interdigitated with end dummies; the tap's two parts are interleaved;
the PMOS mirror stands in one row with dummies inside its n-well tap ring; a p+ guard ring to
VSS surrounds the NMOS, with a p+ strip along the channel between the two NMOS rows.

The ladder: its 151 units and 8 dummies stand in three rows of 53. Each row is
mirror-symmetric and the two outer rows are equal, so Rtop, the fixed Rbot and every segment
have their centroid at the centre of the array, and a linear gradient leaves G unchanged at
every code. The six switches sit in a row at the VSS end, inside a p+ ring to VSS.

Each drawn leaf has its own configuration of kind analog, run at commit f9665d5 for the core
and bdf5d8a for the ladder; both end in SIGNOFF PASS:

| Item | Core (`signoff run signoff/ostrimref_core.toml`) | Ladder (`signoff run signoff/ostrimref_ladder.toml`) |
|---|---|---|
| Size (area_um2) | 130.9 × 266.3 µm, 34,870 µm² | 124.4 × 122.6 µm, 15,253 µm² |
| DRC, KLayout deck and Magic | no violation | no violation |
| LVS | match with the 492-device schematic, dummies dropped, 8 ports | match with the 157-device schematic, dummies dropped, 9 ports |
| Wiring capacitance (wiring_fF) | 1,274 fF in all; 61.8 fF on pgate, 55.6 fF on pcas, 30.2 fF on vcore, 6.1 fF on vtap | 627 fF in all; 13.2 fF on fb, 30 to 47 fF on each tap |
| Block row | VCORE at 27 °C and 3.6 V in 1.033 to 1.188 V: 1.1051 V at tt, 1.1117 V at slow_cold, 1.1001 V at fast_hot | G against the law at codes 0 and 63 within ±0.1%: +0.0006% at tt, +0.0023% at slow_cold, −0.011% at fast_hot |
| Planted fault | | a missing via on the tap-3 bus (tests/faults/ladder_missing_via.patch), caught by LVS |

The whole macro's configurations carry five planted faults in leaves that stay schematic.
In the start-up leg, which no block fit of the model includes, the kick mirror drawn at the
shortest length leaks from pgate at 125 °C (tests/faults/kick_short_length.patch) and is
caught by model_agreement at fast_hot. In the amplifier's hold, the sink units drawn 2 µm
wide in place of 20 µm (tests/faults/hold_sink_narrow.patch) never let go at fs_cold 5.5 V and
are caught by the start-up row of signoff/ostrimref_skew.toml. Three stand as listed misses
on signoff/pending, because no row catches them on this output stage: Cc returned to x past
Rz (tests/faults/cc_without_rz.patch, phase margin still 56.6° or more), the removal of the
switch that lifts x while held (tests/faults/hold_switch_removed.patch), and the hold's sink
drawn as one unit (tests/faults/hold_sink_one_unit.patch).

## Use

Two commands do all the set-up and checking on a machine with the tools below:

```
make typical    # the whole macro at the typical corner, printing every bench's figures
make test       # the unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Python packages of requirements.txt (and make and patch where they are
missing) and then runs `make test`, which builds both layouts before sign-off. On a clean
clone with 8 cores it took 68 min at commit 7defd6c, with a record of three ngspice processes
running beside it for most of that time: the whole macro's benches took 27 min and its
faults 18 min, and the skew configuration's benches 14 min and its faults 6 min. The main
job's figures come from the extracted core and ladder, so `make typical` builds them too; on
a clean clone of 41c8f6b it took 9 min.

Other targets: `make model` compiles the Verilog-A model, `make netlists` rewrites the generated netlists, `make fit` the core fit,
`make ladder-switches` the switch record, `make operating-point` the operating-point report,
`make plots` the four plots, `make psrr-sweep` the PSRR table and its plot,
`make datasheet-plots` every curve of the datasheet, `make noise` the noise record, `make layout`
the drawn leaves and `make layout-plots` their pictures, with $PYTHON_EXE as a Python that
has the klayout module. The records too long for CI are `make crossings` (about 18 min on two
ngspice processes), `make mismatch` (about 11 min), `make startup-sweep` (about 54 min),
`make hold-margin` (about 36 min at 100 samples a corner, twice that at the default 200)
and `make tempco-split`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on signoff/pending |
| ngspice 45 | every simulation, one thread per run |
| SKY130A under $PDK_ROOT | device models (sky130_fd_pr) |
| Python 3.11 with NumPy, Matplotlib and pytest | trim law, benches, fits, plots and tests |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Magic 8.3 with the kit's magicrc | layout scripts, run in batch, and extraction inside signoff |
| Netgen | LVS inside signoff |
| KLayout | DRC inside signoff; its Python module draws the layout pictures |
