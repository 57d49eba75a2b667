# ostrimref

ostrimref is a trimmed 1.2 V voltage reference hard macro for the battery-side always-on
domain of a power-management chip. It runs straight from the cell (VDD 2.5 to 5.5 V, -40 to
125 °C) on SKY130, with the 5 V g5v0d10v5 MOS, res_high_po resistors and MIM capacitors.

A weak-inversion peaking current mirror makes a core voltage VCORE with zero tempco near 27 °C.
A unit-matched divider takes VTAP = a·VCORE from it, and a two-stage Miller amplifier scales VTAP
to 1.2 V through a feedback divider whose bottom leg holds a 6-bit binary trim ladder. The trim
is set once, at 27 °C and 3.6 V, and scales the output, so a constant error of the core is
removed without adding slope. The macro has no logic: each TRIM pin drives its ladder switch
directly.

```
   VDD ──┬───────────────┬──────────────────────────┬────────────────┐
         │               │                          │                │
   ┌─────┴──────┐  ┌─────┴───────────┐     ┌────────┴───────┐        │
   │  start-up  │─►│      core       │ibias│   amplifier    │        │
   │ kick, sense│  │ peaking mirror, ├────►│ 2-stage Miller ├────────┼──► VREF
   │  pull-up   │  │ R, R1, tap      │vtap │ + (NMOS in) -  │        │
   └────────────┘  └────────┬────────┴────►└───────────▲────┘        │
                            │                       fb │   ┌─────────┴───┐
                            │                          └───┤   ladder    │◄── TRIM[5:0]
   VSS ─────────────────────┴──────────────────────────────┤ Rtop, Rbot, │
                                                           │ 6 segments  │
                                                           └─────────────┘
```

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
| VCORE | 1.106 V | scripts/fit_core.py, doc/core_fit.txt |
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

## Results

Every figure below comes from the schematic (no block is drawn yet), from
`signoff run signoff/ostrimref.toml` at commit a653439 (the figures are in
build/signoff/ostrimref/spec/values.csv after a run). The benches that
report a row after trim first trim the part at 27 °C and 3.6 V with the code pick of
ostrimref/trim.py. The accuracy and trim-range rows are taken at 27 °C and 3.6 V at each
corner's process, the start-up row at 2.5 V, and the others at the corner's own supply and
temperature.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| VREF after trim (V) | 1.1952 to 1.2048 | 1.20142 (code 42) | 1.19872 (code 39) | 1.19922 (code 43) | accuracy |
| VREF untrimmed, code 41 (V) | | 1.1980 | 1.2054 | 1.1925 | accuracy |
| Tempco, box, -40 to 125 °C (ppm/°C) | 200 (stretch 100) | 16.5 | 14.2 | 50.9 | tempco |
| Line regulation, 2.5 to 5.5 V (mV/V) | 8 | 0.42 | 0.46 | 0.52 | line |
| PSRR at 10 kHz (dB) | 30 (stretch 40) | 47.7 | 42.3 | 47.6 | psrr |
| PSRR, core's share / amplifier's share (dB) | | 49.4 / 62.4 | 43.3 / 61.2 | 49.0 / 63.5 | psrr |
| Supply current at code 63 (µA) | 16, tt only | 12.35 | | | current |
| Start-up after a 10 µs ramp to 2.5 V (µs) | 200 | 33.7 | 42.6 | 26.8 | startup |
| Phase margin, worse of codes 0 and 63 (°) | 55 | 67.6 | 70.2 | 63.6 | loop |
| Loop unity-gain frequency, lower code (MHz) | | 0.48 | 0.36 | 0.60 | loop |
| Trim spare, worst of 16 mismatch samples (%) | 1 | 6.92 | 6.60 | 6.46 | trimrange |
| Model against transistors (mV) | 1.5 | not built | not built | not built | model |

Every binding row is met on the schematic at every corner, and so are both stretch rows.
The PSRR stretch row has 2.3 dB to spare at slow_cold, where the core's share through pgate
now dominates. The capacitance that drawing the core adds at pgate and pcas comes off that
margin first. The model row has no bench yet. signoff/pending lists every row
and part that is not met or not built.

doc/operating_point.txt (scripts/operating_point.py) gives VCORE, VTAP, ID, VREF and the
supply current at code 41 at each corner, and doc/core_fit.txt the least-squares fit of the
core at tt.

Plots, each made by the script named in its title at tt on the schematic:
doc/vref_temperature.png (trimmed VREF against temperature), doc/startup.png (start-up from
the supply ramp), doc/loop_gain.png (loop gain and phase at codes 0 and 63) and doc/psrr.png
(PSRR after trim from 10 Hz to 10 MHz, whose figures scripts/psrr_sweep.py writes to
doc/psrr_sweep.txt).

## Layout

The trim ladder is drawn by layout/ostrimref_ladder.tcl in batch Magic, and `make layout`
writes it to build/layout/ostrimref_ladder.gds. The script places the kit's res_high_po_1p41
and nfet_g5v0d10v5 generators from the placement table layout/ostrimref_ladder_placement.tcl,
which scripts/gen_ladder.py writes from the unit counts, and wires them on metal 1 and 2.
The 151 units and 8 dummies stand in three rows of 53. Each row is mirror-symmetric and the
two outer rows are equal, so Rtop, the fixed Rbot and every segment have their centroid at the
centre of the array, and a linear gradient leaves G unchanged at every code. The six switches
sit in a row at the VSS end. A p+ ring to VSS surrounds the whole ladder, with tap strips
between the resistor rows, and one thick-oxide marker covers the cell.
doc/ostrimref_ladder_layout.png shows it (scripts/plot_layout.py, `make layout-plots`).

The ladder's own figures come from `signoff run signoff/ostrimref_ladder.toml` at commit
9e29824, on the extracted layout. That run ends in SIGNOFF PASS.

| Item | Result |
|---|---|
| Size | 124.4 × 122.6 µm, 15,253 µm² |
| DRC, KLayout deck and Magic | no violation |
| LVS | 157 devices and 9 ports match, dummies dropped |
| Wiring capacitance | 627 fF in all, 13 fF on fb, 30 to 47 fF on each tap |
| G against the law at codes 0 and 63, limit ±0.1% | +0.0006% at tt, +0.0023% at slow_cold, −0.011% at fast_hot |

With the extracted ladder in the whole macro (`signoff sim signoff/ostrimref.toml BENCH
--corner tt` at commit f51fc37), VREF after trim is 1.20130 V at code 42, the same to six
digits as with the ladder's schematic. The worst trim spare of the 16 samples is 7.11%,
against 7.05% with the schematic, and the phase margin is 67.1°.

## Use

Two commands do all the set-up and checking on a machine with the tools below:

```
make typical    # the whole macro at the typical corner, printing every bench's figures
make test       # the unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Python packages of requirements.txt (and make and patch where they are
missing) and then runs `make test`. Other targets: `make netlists` rewrites the generated
netlists, `make fit` the core fit, `make operating-point` the operating-point report,
`make plots` the three plots, `make psrr-sweep` the PSRR table and its plot, `make layout`
the drawn leaves (which `make test` builds before sign-off) and `make layout-plots` their
pictures, with $PYTHON_EXE as a Python that has the klayout module.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on signoff/pending |
| ngspice 45 | every simulation, one thread per run |
| SKY130A under $PDK_ROOT | device models (sky130_fd_pr) |
| Python 3.11 with NumPy, Matplotlib and pytest | trim law, benches, fit, plots and tests |
| Magic 8.3 with the kit's magicrc | layout scripts, run in batch |
| KLayout's Python module | layout pictures |
