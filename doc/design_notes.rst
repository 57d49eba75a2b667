Design notes
============

Each entry is a design failure met while building the macro, with its cause and the fix that
is now in the netlists. Every figure comes from the schematic at the corner named, unless it says that it comes from
the extracted core and ladder. The figures
of the failed variants come from exploratory runs whose decks were not kept. The figures of the
design as it stands name the bench or script that gives them.

Core
----

VCORE lower than planned
   The plan expected the zero-tempco VCORE near 1.16 V. The least-squares fit of the
   simulated core (scripts/fit_core.py, doc/core_fit.txt, tt) gives 1.106 V at 27 °C with
   R1/R = 3. The tap ratio and the ladder were sized from the simulated value, so VTAP is
   0.915 V and the gain at the nominal code is 1.309.

Second operating point through the M3 cascode
   With the cascode gate on vcore, the core could settle near vcore = 0.7 V with M3 in
   triode. The gate now sits on node a (VGS2), which keeps M3's drain near 4 VT at any
   current, and the false state is gone.

Impact ionization in the PMOS cascodes
   At L = 2 µm the card's impact ionization added 20% to the drain current of M1c at
   VSD = 4 V, which moved VCORE with the supply. The cascodes are now W/L 16/8, where the
   excess is 0.3%.

Impact ionization in the M3 cascode
   At 5.5 V the 64/1 cascode held 3.8 V and passed 1.06% of its current to the substrate
   (tt, 27 °C). That current leaves through the body, so the PMOS mirror copied it into the
   VCORE branch, and VREF rose 4.2 mV/V above 4.5 V. A second cascode, M3k (W/L 4/8), now
   sits above M3c with its gate two diode drops up (hi2, 1.9 to 2.4 V), so M3c keeps 0.6 to
   0.9 V and M3k takes the rest at L = 8 µm. Its substrate current is 0.11% of ID at 27 °C
   and 0.10% at -40 °C (doc/operating_point.txt). Its narrow drain adds only a few fF to
   pcas, where a single 512/8 cascode would have put about 0.29 pF. Line regulation at tt
   fell from 2.07 to 0.62 mV/V (line bench, ``make typical``).

M3k gate on vcore
   The first M3k took its gate from vcore. The core then found a second state at
   vcore = 0.83 V with ID at 0.14 µA, and because that lies above the start-up's sense
   threshold the kick stayed off. The two-diode stack biased from pgate does not have this
   state.

Start-up leg
------------

Limit cycle of the kick and the core
   With a 1/1 kick device on kg, start-up at a 10 ns maximum step never settled at 3.6 V
   and 5.5 V. VCORE burst to 3.2 V every 2.51 µs, and steps of 0.1 µs or more hid it. The
   strong kick threw VCORE to 3.2 V and M2 pulled node b (M3's gates, about 2.7 pF) low, so
   M3 turned off. The core current collapsed while the 1.57 pF cap on VTAP held VCORE near
   0.8 V, and once VCORE fell below the sense threshold (about 0.75 V) the kick fired again.
   The kick is now a 10/4 mirror of a 1/4 diode that carries the pull-up's current, so it
   can give at most ten times that current and cannot throw VCORE far past its final
   value. doc/startup_sweep.txt (``make startup-sweep``) shows every ramp, dip and
   pull-down at tt, slow_cold and fast_hot settling at 10 ns and at 5 ns, with the same
   final VREF. The benches that decide a started state now step at 10 ns (start-up) and
   20 ns (current and the trimmed benches).

Kick sensed on pgate
   A variant that released the kick on a PMOS copy of the core current, on pgate, sensed
   the kick's own current. The core stayed at vcore = 0.19 V, because the tap's 5.9 MΩ
   took the small kick current and the core never reached its own loop gain.

Pull-up outran the sense device at 5.5 V
   With the pull-up gates on vss, the kick gate stayed high once the core had started at
   fast_hot, and ID ran 50% high. The six long pull-up devices now take their gates from
   vcore, so the pull-up weakens once the core runs. scripts/startup_leg.py then measured the
   standing current at 119 nA (tt, 3.6 V), 455 nA at fast_hot, and the kick device's
   leakage at 93 pA at fast_hot.

Low-current state held at sf, -40 °C
   With low passives at 2.5 V the core has a third DC state beside zero and running: VCORE
   0.707 V, 2.5 mV across R against 76 mV running, and 1.57 µA from the supply (start-up
   bench with the core and the ladder extracted, signoff/ostrimref_skew.toml at sf_cold,
   commit e3eb12d). The tap divider takes about 140 nA from VCORE, M3 carries the mirror's
   copy of it near triode, and the peaking loop balances there. The leg released its kick on
   VCORE's level, and the W/L 2 sense already conducts at 0.7 V with slow NMOS at -40 °C, so
   it took most of the pull-up's current and the kick stayed too weak to lift the core. With
   typical passives, 7 of the 16 mismatch seeds of the crossing record stayed there too.
   A detector now reads ID·R itself: a copy of M2 on node a against five copies of an M3
   unit on node b, through a 1:2 PMOS mirror. Its output goes high where ID·R passes about
   N·VT·ln 2.5, half of the running value at every temperature, and the sense needs both
   that output and VCORE. A first version put the sense and the re-arm on the detector
   alone. On 10 µs ramps to 3.6 and 5.5 V at tt, ss and fs the core fell back once the kick
   let go, the detector's output kept its high level because neither side carried current
   any more, and the part stayed dead. VCORE in series clears that, since it falls with the
   core. scripts/startup_leg.py (schematic, commit f9665d5) puts the trip at 34 to 71 mV
   against 68 to 140 mV running over the six corners and three supplies, 45% to 59% of the
   running value, and the leg's current at rest at 27 to 82 nA, most of it in the detector.
   doc/crossings.txt holds the start-up at sf, -40 °C with both passive cards and with the
   16 mismatch samples.

Trim ladder
-----------

Unit too narrow for matching
   A 0.69 µm unit gave a 3σ segment error of 0.12% between two codes. The 1.41 µm unit
   gives 0.027%.

Ladder current at fast_hot
   A 4.0 kΩ unit drew 4.1 µA at code 63 at fast_hot. The unit is now 4.19 kΩ.

Switch resistance in the law
   A placeholder Ron left the law 0.033% off. The law now uses the value that
   scripts/ladder_ron.py measures (101.9 Ω per switch at tt, 27 °C, 3.6 V, in
   doc/ladder_switches.txt).

Untrimmed window counted twice
   The first tap (332 of 400 units) placed the untrimmed VREF 0.5% above 1.2 V at code 41.
   The ladder law already gives an asymmetric span at code 41 (-7.7% and +8.4%), so the
   offset was counted twice. The fit now centres the untrimmed VREF in the window that the
   law gives with 1% spare at both ends (1.2002 V), which asks for 331.5 units. It is rounded
   down to 331 because the accuracy runs put the untrimmed slow_cold part 0.6% above tt and
   the fast_hot part 0.5% below it.

Amplifier
---------

VREF followed VDD during the supply ramp
   Until the core's current reaches the amplifier, the first stage leaves x floating low
   and M6 pulls VREF up with VDD. On a 10 µs ramp to 2.5 V VREF peaked at 1.36 V, 13%
   over its final value, and on faster-rising ramps it reached 1.5 to 3.4 V. A hold now
   drives x to VDD while no bias flows: a W/L 20/1 copy of the bias pulls hn down against
   a weak pull-up, and an inverter on hn turns on a 2/1 PMOS from x to VDD. Three pull-up
   devices in series were too strong at 5.5 V (up to 2.2 µA against a 0.5 µA copy), so the
   hold never let go and VREF stayed at 0 V. Six in series were too slow to follow the
   ramp at 5.5 V, and VREF peaked at 1.42 V at fast_hot. A 52 fF MIM from hn to VDD now
   carries hn up with the ramp. The startup bench prints the peak. doc/startup_sweep.txt
   (``make startup-sweep``, schematic) shows no overshoot on the 10 µs, 1 ms and 10 ms
   ramps at tt, slow_cold and fast_hot. The hold acts only while no bias flows, and when
   the supply returns from a 50 µs dip to 1.8 V, VREF overshoots by at most 2.1%
   (slow_cold).

Unity gain too low at slow_cold
   The first cut reached only 432 kHz at slow_cold, code 63. VTAP comes from a 0.8 MΩ tap,
   and the input pair's gate-source capacitance dragged inp and the tail along with inn
   (VTAP followed inn by 25 to 29% between 250 kHz and 2.5 MHz). A 1.57 pF MIM from inp to
   vss now holds VTAP, which then moves about 10% of inn, and the unity gain at slow_cold was
   0.52 MHz with that amplifier.

Zero on the second pole
   With Rz near 53 kΩ, placed on p2, the phase margin was 49.6° at fast_hot, code 0. The
   margin is set mostly by the ladder's 77 to 90 kΩ driving the pair's 0.75 pF a side at fb
   and by the mirror pole near 2.3 MHz. Rz is now 131 kΩ. With Cc at 2.05 pF the zero sits
   near 0.6 MHz, and the phase margin at fast_hot, code 0, is 63.7°. The gain margin is
   13.0 to 14.1 dB over the corners and both codes (loop bench, schematic).

Supply ripple through Cc
   The first landing met the 30 dB PSRR row with 0.9 dB to spare at slow_cold. Above the
   dominant pole x follows VDD, so Cc draws jωCc·vdd from x, and the loop had to supply
   it. Three attempts were made at the 40 dB stretch row, all on the schematic:

   1. Cc returned to the drain of a first-stage cascode (cascode compensation). The inner
      loop through the cascode reached 0 dB at 6.3 MHz with -220° of phase, and VREF lost
      regulation in the transient, while the loop bench, which breaks only the outer
      loop, still showed margin. Dropped.
   2. Cg, equal to Cc, from nd to vss, with a single upper cascode on hi. The mirror then
      supplies Cc's current. PSRR at 10 kHz was 43.7 dB at tt, 38.9 at slow_cold and 47.9
      at fast_hot, but below 3.6 V hi rode VDD and the pair's drains followed the supply.
   3. The design as it stands: a lower cascode on ibias, which Rb lifts 0.8 V above nb,
      holds the pair's drains at 0.4 to 0.75 V at every supply, and the upper cascode
      takes the supply's share above about 2 V. PSRR at 10 kHz was 47.7 dB at tt, 42.3 at
      slow_cold and 47.6 at fast_hot with the core's estimated wire loads. Without them
      (the drawn core's schematic) it is 48.2, 42.7 and 47.9 dB, and with the extracted core
      and ladder 46.6, 41.8 and 46.8 dB (psrr bench, sign-off run at commit bdf5d8a).

   At slow_cold the core's own share, 43.8 dB on the schematic and 42.7 dB extracted, now
   sets the total, so the stretch row depends on the core. Added capacitance on pgate
   costs PSRR at slow_cold: with the amplifier's landing, 100 fF more gave 40.4 dB, 300 fF
   37.6 dB and 1 pF 31.6 dB. The drawn core puts 61.8 fF of wiring on pgate.

Start-up overshoot from the slow mirror node
   With the cascodes in place, the side of the pair that feeds the mirror's diode M3 could
   lose its current while the first stage slewed at start-up. n2 then floated up, M3 turned
   off, and nd, with Cg's 2 pF on it, recovered slowly. VREF overshot by 5.5% at slow_cold.
   Keepers of 0.4 bias units on n1 and n2 keep current in both cascodes, so M3 stays on.

Impact ionization in the input pair
   Before the cascodes, the input devices held 4.25 to 4.4 V at 5.5 V and passed 3 to 3.9%
   of their current to the substrate. With the two cascodes no NMOS of the signal path
   holds more than 2.9 V. The pair holds less than 2 V, so it falls below the
   substrate-current table of doc/operating_point.txt.

Wider second-stage device
   A wider or longer M6 (W/L 200 to 400, or L = 1 µm) loaded the first stage's output and
   lost margin for little gm. M6 stays at 35/0.5.

Offset of the first mirror
   The 24/3 mirror gave an offset sigma of 2.09 mV (40 seeded samples at tt). The 28/3.5
   mirror (98 µm²) gives 1.81 mV and costs 1.2° of margin.

Model
-----

Operating points left to gmin stepping
   The model bench holds its transistor sweep (114 operating points at three codes,
   19 temperatures and two supplies) against nodesets from one run of the first point. That
   run saved only VREF and the core's two R nodes, and 'print all' prints only the saved
   vectors, so the nodesets named three nodes and steered nothing. Every operating point
   fell back to gmin stepping: 2 min 13 s at tt, and at slow_cold the sweep had run for
   4.5 min when it was stopped (``signoff sim -j 1 signoff/ostrimref.toml model --corner
   slow_cold``, before commit 2332d1b). The amplifier's state run had the same fault. Both
   state runs now save every node; tests/test_model_fit.py holds it.

Model optimistic on supply ripple
   The model bench's PSRR at 10 kHz reads 49.8, 44.2 and 51.4 dB at tt, slow_cold and
   fast_hot against 46.6, 41.8 and 46.8 dB from the transistors (the model bench at commit
   2332d1b and the sign-off run at bdf5d8a). The ripple term is fitted from the core alone,
   with a DC source on its bias output, and from the amplifier with its ladder fed from an
   ideal bias current, and it adds the two shares. Those two ideal sources are where the
   fit's blocks differ from the macro, but which of them loses the 2.4 to 4.6 dB was not run
   apart. The row on the model judges DC VREF only, so the datasheet tells the user to take
   the transistor figures for a ripple budget.

Output stage and hold at five corners
-------------------------------------

The amplifier of the section above, with a PMOS output device and a hold that pulled x to
VDD, was replaced in this step. Its entries stay as the history of the first stage's
cascodes and Rb. The figures below marked "landed" come from ``signoff sim`` runs of
the netlists in spice/ at commit fe36e2e with the core and the ladder extracted; the others
come from exploratory netlists whose decks were not kept.

Hold stuck at fs_cold
   On a 10 µs ramp to 5.5 V at fs, -40 °C with low resistors, the old hold never let go:
   VREF ended at 0.5 mV and the run printed no start-up time. Its sink was a 20/1 device
   driven from the 20/4 bias diode, and at the skew corner the two lengths part, so the sink
   carried less than the six-PMOS pull-up. The hold is now a supply lockout whose sink is
   four whole 20/4 units against a keeper that needs no bias, and it releases at all five
   corners (landed, start-up rows at 2.5, 3.6 and 5.5 V).

Supply steps through Cc
   With the PMOS output device, x followed VDD, and Cc carried every supply step onto VREF.
   A 1 V step in 1 µs moved VREF by up to 46% (slow_cold) and the 3 V swing in 10 µs by up
   to 37%. The first stage sinks about 0.5 µA, so x slewed at about 0.25 V/µs and M6 turned
   off on a fall. Even with x following VDD exactly, Cc would inject 2 pC per volt into
   VREF. A more generous tail cannot cure it within the supply-current row.

   1. A PMOS-input pair with an NMOS mirror load puts x on VSS and lets an NMOS
      common-source device with a PMOS source drive VREF. With Cf at 10.2 pF, 2.05 pF on
      ibias and Cc at 4.1 pF, the excursion was 0.95% to 1.28% over the five corners and the
      phase margin 81° to 99°. It was dropped, because the amplifier must have NMOS inputs,
      but it gave the capacitor rule of the next entry but one.
   2. An NMOS pair with a PMOS diode on each side and copies onto x (one through an NMOS
      mirror) keeps the NMOS inputs and still puts x on VSS. This is the landed stage. With
      eleven 16/8 PMOS source units, a 5.1 pF VTAP filter and the capacitors below, the worst
      1 V step moves VREF by 0.63% (fast_hot) to 1.39% (slow_cold) and the 3 V swing by
      0.58% to 0.97% over the five corners, and 50 µs later VREF lies within 0.045% of its
      new value (supply_events bench, landed). The source is PTAT while the ladder's current
      is not, so at cold code-63 parts M6 keeps only 0.8 to 1.5 µA, which sets the unit
      count.

Operating points of the latches
   With the lockout and the cut-off start-up leg, the benches that rest on an operating
   point gave wrong figures. The loop bench at tt found no unity-gain crossing, the psrr
   bench's AC point sat at 1.139 V against 1.200 V after the ramp, and 7 of 16 trim-range
   samples at tt read VREF near 0 V. The runs' logs show why: on the extracted netlists
   Newton's method, gmin stepping and source stepping all failed, and ngspice then fell back
   to its default transient operating point, 10 µs long with no supply ramp, which stops
   before the core has started and reports no failure. Which netlists converged was a matter
   of luck: the new amplifier without any hold failed too, and without one hysteresis device
   it converged. Nodesets on the core's and the hold's nodes and a shunt of 1 Tohm on every
   node did not make it converge at both codes. Every operating point of the whole macro,
   and of the amplifier alone in the model bench's fit, is now the end of a 200 µs
   pseudo-transient after a supply step (``optran 0 0 0 200n 200u 0``, in ostrimref/bench.py,
   benches/loop.sp and benches/trimrange.sp), that is, the state the part reaches on
   power-up. Where Newton's method does converge (tt, codes 0 and 63), VREF agrees within
   2 µV. The power-up costs about 3 s more per operating point on the extracted core.

   Two steps on the way failed. The model bench's transistor sweep and the amplifier's fit
   first kept their nodesets from one started operating point and let Newton's method try
   first. At -30 °C and 2.5 V the sweep then found VREF at 0 V, a held state, and the
   amplifier alone at -40 °C and 2.5 V did the same. With optran's own supply ramp of 20 µs
   (its sixth argument), the amplifier alone ended the power-up with VREF at 0.79 V, and the
   voltage across Rb showed its ideal bias current source delivering about 15% of its value
   (ngspice 45). The whole macro, which has no current source, agreed with Newton's method
   within 2 µV with the ramp too, but the ramp is left off everywhere.

Start-up overshoot through Cc
   With Cc at 2.05 pF the stage overshot on start-up by 6.5% to 8.1% at fs_cold and the
   brown-out to 2.0 V peaked 6.1% (tt) to 7.8% (fs_cold) over final. After the hold lets go,
   the tail slews x through Cc at about 0.24 V/µs, faster than the PMOS source, less the
   ladder's current, can lift the 10 pF load, so the loop runs open until VREF catches up.
   Cc is now two units, 4.1 pF, so the tail slews x at 0.12 V/µs. The start-up peak is at
   most 3.05% (fs_cold, 5.5 V) and the brown-out peak at most 2.4% (fs_cold) over the five
   corners (startup and brownout benches, landed).

Gain margin with twelve Rz units
   With Cc doubled and Rz still twelve units (176 kΩ), the phase margin rose to 83° to 94°,
   but the gain margin was only 6.8 to 8.3 dB. Above the zero the first stage drives Rz,
   and gm1·Rz with the feedback factor left the loop near 0 dB up to the mirror poles. Rz is
   now six units (88 kΩ): the phase margin is 70.2° to 85.6° and the gain margin 13.5 to
   16.0 dB over the five corners and both codes (loop bench, landed). The unity gain is
   79 to 203 kHz, below the 0.5 MHz that the architecture budgeted. No row reads it, and
   PSRR at 10 kHz rose to 46.0 dB at slow_cold, where the core's share sets it.

Hold on an NMOS output stage
   Pulling x to VDD while held turns M6 on and holds VREF at VSS, but after the release x
   had to slew 4.6 V at 5.5 V, and VREF overshot by 8% at fs_cold. Turning the PMOS source
   off instead let VREF rise at 0.2 V/µs on a saturated first stage and overshoot by 20%.
   Two diodes now clamp x near 1.5 V during the hold.

Lockout hold
   Five steps led to the lockout. A single diode pair put the trip points at 1.78 to
   2.41 V over the corners, so the sense became a stack of long devices. A sense at 45 nA
   slewed supplyok at about 0.2 V/µs and asserted the hold 9.5 µs into a dip, so three
   comparator copies and small gates on supplyok followed. Four NMOS in the sense stack
   tripped falsely on a 3 V fall in 10 µs at slow_cold and fs_cold, because their gates
   hold sensep to VSS and the copies starve. Half the sense current left the falling trip
   near 2.06 V and the dips peaking 11% to 27%. Two hysteresis units put 117 of 200
   slow_cold samples' rising trip at 2.40 to 2.43 V, so one unit stayed. On the old
   amplifier, the lockout gave trip points of 2.11 to 2.27 V falling and 2.21 to 2.35 V
   rising. doc/hold_margin.txt holds them for the landed amplifier.

Start-up leg with no standing current
   The old leg's pull-up chain drew current for ever, 119 nA at tt and 455 nA at fast_hot,
   and fast_hot drew 16.1 to 17.3 µA against the 16 µA row. A cut-off latch now sits behind
   the pull-up (a copy of the core current lifts it once the core runs), with a re-arm
   branch of six long PMOS that clears it when VCORE falls while the core still carries
   current. The latch and the re-arm drew 4 to 8 nA at rest. Its re-arm sense was first
   drawn 1/4, and the line and tempco operating points then settled on the core's
   low-current solutions
   (VCORE near 0.6 V, ID near 25 nA) with the pull-up cut off. Drawn 0.42/20, it raises the
   re-arm threshold from 0.44-0.86 V to 0.60-0.97 V. The start-up sweep's cases with VCORE
   pulled low exercise that re-arm. A dead core with the latch set remains a possible DC
   state, and the slow ramps and dips of doc/startup_sweep.txt show whether a supply
   sequence reaches it.

Started part still moving in the late window
   The trimmed benches and the model bench read a started part from 150 to 200 µs after a
   10 µs ramp. With the lockout, parts started in up to 102 µs at the sign-off corners and
   about 120 µs at sf, -40 °C, 2.5 V. There the crossing record's line bench found VREF
   still moving 0.67 mV in the window, and in the sign-off run of the kick fault the model
   bench's started part at slow_cold moved 0.52 mV, against 0.5 mV. The run then gave no
   figure, so the faults check could not judge the row that catches the fault at fast_hot.
   The window now sits from 250 to 300 µs (ostrimref/bench.py).

Planted faults on the new stage
   The three faults written for the old amplifier no longer applied and were drawn again.
   With Rz gone and Cc straight from x to out, the phase margin falls to 56.6° (fs_cold) to
   68.8° (sf_hot), still above 55°, because the unity gain now sits at 79 to 203 kHz, far
   below the mirror poles; the start-up peak at fs_cold rises to 4.6% and the brown-out peak
   to 4.1%, both under 5%. Without the switch that sources into x while held, every start-up
   and brown-out row still passes. The hold's sink drawn as one unit still carries about 1.7
   times the keeper's current at fs_cold 5.5 V. All three stay in the configurations as
   listed misses. The sink units drawn 2 µm wide in place of 20 µm, a dropped zero, leave
   the hold asserted at fs_cold 5.5 V, and the start-up row catches that (loop, start-up,
   supply-event and brown-out benches on patched copies, landed netlists otherwise).

Open observations
-----------------

The lockout lets go once four bias units outrun its keeper, which a few percent of the
core's current does, so on a slow ramp it can let go before the core runs. With the start-up
leg that released on VCORE's level, the core then sat in a low-current state (VCORE 0.82 V,
3.7 mV across R) until 2.31 to 2.35 V, and on 10 ms ramps VREF overshot by 16.5% at
fs_cold and 9.9% at slow_cold as the core jumped to full current. With the leg that
releases on ID·R, the coarse survey of doc/startup_sweep.txt (``make startup-sweep``,
schematic, spice/ at f9665d5) shows the core at full current by 2.07 to 2.17 V on those
ramps at fs_cold, slow_cold and sf_cold, and VREF peaks at most 3.4% over final. A release
of the hold on the core's full current is not built.

The start-up at tt is not monotonic. In doc/startup.png (``python3 scripts/plot_startup.py``,
schematic, commit f9665d5) VREF rises to 0.45 to 0.49 V for 3 to 4 µs, 5 to 17 µs after the
10 µs ramp ends, falls back to 0 V, and rises to its final value about 12 to 16 µs later.
VCORE swings up to 1.42 V during the ramp to 5.5 V. Both stay below the final value and
within the start-up time, so no row reads them. The likely cause
is a first release of the hold while the core's current is still rising, followed by the
lockout asserting again, but the hold's nodes were not probed through that window.

The tempco at fast_hot is set by the resistor corner, not by the MOS corner or the supply.
The tempco bench after trim, on the extracted core and ladder, gives 49.0 ppm/°C at
fast_hot and 3.6 V, 50.2 at fast_hot and 5.5 V (the corner's own supply), and 16.9 at tt
and 5.5 V, against 16.4 at tt and 3.6 V (``signoff sim -j 2 signoff/ostrimref.toml tempco
--corner fast_hot --at vdd=3.6``, likewise for the others, and the sign-off run for the
corners' own supplies, all on the netlists of commit 6ed25fd). doc/tempco_split.txt
(``make tempco-split``, schematic, untrimmed, code 41) takes the corner apart. The ff MOS
card with typical resistors gives 8.6 ppm/°C, and the tt MOS card with the low resistor
card gives 64.4. The low card has 15% less sheet resistance. ID·R is set by n·VT·ln(K3/K2)
and does not move, so ID rises by 17% and VGS's slope becomes less negative, while the PTAT
term ID·R1 keeps its slope. VCORE then rises with temperature. A single-temperature trim
cannot remove a slope. A second-temperature trim of R1/R could.

The PSRR stretch row is met with 1.8 dB to spare at slow_cold on the extracted core
(41.8 dB, against 42.7 dB on the schematic), where the core's share through pgate sets the
total. Any further capacitance on pgate comes off that margin first.
