Design review
=============

The design was reviewed three times: the plan, from the requirements and the plan alone by
hand calculation against the kit's model cards (DR1 to DR9); the first landing of the whole
macro at typical, by reading the netlists and benches and by probe decks on the schematic
(RV1 to RV7); and the plan for the layout, the model and the trim procedure, by reading only
(RP1 to RP5). Each finding below names the case that breaks the design, the fix that was taken
into it, and the bench or run that covers it. Where the fix differs from the plan, the design
notes give the reason.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 33 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With minv = 0 the zero-tempco VCORE lands near vth0 - kt1, so a core driving the
       amplifier directly leaves no room to trim down.
     - critical
     - A unit-matched res_high_po tap divider across vcore feeds the amplifier with
       VTAP = a·VCORE. The simulated VCORE is 1.106 V at tt, below the plan's 1.16 V, and a
       and the ladder were sized from the simulated value (331/400, G = 1.309 at code 41).
     - scripts/fit_core.py and its printed result in doc/core_fit.txt; trimrange bench
       (trim_spare) at every corner with 16 samples.
   * - DR2
     - G - 1 goes as 1/Rbot, so the top step uses up the accuracy budget at low G, and the
       unit-count law misses the switch on-resistance.
     - serious
     - Rtop 26 and Rbot 62 to 125 units give G from 1.21 to 1.42. The step from code 62 to
       63 is 0.46%. The law counts popcount(code)·Ron with Ron measured at 27 °C and 3.6 V.
     - accuracy bench at every corner; step_pct of the trimrange bench; tests/test_ladder.py
       and tests/test_trim.py for the law; doc/trim_yield.txt (``make trim-yield``, model dies
       with their own ladder mismatch and switch resistance).
   * - DR3
     - Capacitance on pgate turns supply ripple into mirror error at 10 kHz, which adds in
       phase to the amplifier's share and eats the PSRR row at slow_cold.
     - serious
     - A W/L 64/1 NMOS cascode on M3 keeps M3's drain off pgate, with ID near 0.85 µA.
       The core's share is 39.8 dB at slow_cold and 38.8 dB at fast_hot, short of the
       46 dB that the stretch row needs.
     - psrr bench, which prints the core's own share (psrr_core_10k_db) beside the total.
   * - DR4
     - The untrimmed window is asymmetric, and the M2 term, the PMOS mismatch, the short-L
       Vth penalty and the skew corners were under-counted.
     - serious
     - M2 and M3 at L = 8 µm, M2 256 µm², PMOS mirror devices 160 µm², amplifier loads of at
       least 72 µm². The tap centres the untrimmed VREF in the window that the ladder law
       gives, with 1% spare at both ends.
     - trimrange bench with 16 samples at every corner; doc/mismatch.txt (200 samples at tt,
       ``make mismatch``) and doc/crossings.txt (sf and fs with both resistor extremes,
       ``make crossings``).
   * - DR5
     - Phase margin falls at fast_hot and at code 0, where gm1 is highest, Cc smallest and
       β largest.
     - serious
     - Rz (nine core resistor units, 131 kΩ) places a left-half-plane zero near 0.8 MHz,
       close to the loop's unity gain. In simulation the margin is set by the input pair's
       capacitance at fb and the mirror pole near 2 MHz more than by p2, so a zero on p2
       left 50° at fast_hot. A 1.57 pF MIM on VTAP stops the tap from following inn.
     - loop bench at every corner, codes 0 and 63, printing the worse margin.
   * - DR6
     - Mirror Early voltage and NMOS impact ionization at 5.5 V cost line regulation and
       tempco at fast_hot.
     - moderate
     - PMOS cascodes (L = 8 µm, because impact ionization at L = 2 µm adds 20% to the drain
       current at VSD = 4 V) and the M3 cascode hold the drains of M2 and M3 below 1 V. The
       M3 cascode itself takes the rest of the supply (about 3.9 V at 5.5 V), and its impact
       ionization is the suspected cause of the higher tempco at fast_hot.
     - line and tempco benches at fast_hot.
   * - DR7
     - Trim switches small enough to leak 1 nA have 1% of Rbot on-resistance, which the
       unit-count law misses.
     - moderate
     - W/L 20/0.5 switches: 152 Ω at slow_cold (0.06% of Rbot), 1.2 nA off at fast_hot
       (scripts/ladder_ron.py, doc/ladder_switches.txt). Ron enters the law.
     - accuracy bench; tempco bench at fast_hot; the model bench, whose ladder fit carries
       Ron with its temperature and supply terms, and its model_agreement row.
   * - DR8
     - The start-up time is measured against the run's own final VREF, so a wrong final
       state still passes.
     - minor
     - The startup bench prints startup_us only when the final VREF lies inside the trim
       range that the ladder law gives (1.108 to 1.301 V at code 41).
     - startup bench. Its planted fault, the hold's switch on hi removed
       (tests/faults/hold_switch_removed.patch), is not caught and stands as a listed miss on
       signoff/pending.
   * - DR9
     - The ladder current changes with the code, so a budget at one code is low.
     - minor
     - The budget and the current bench take code 63, where Rbot is smallest.
     - current bench, from a transient.

Review of the first landing
---------------------------

The figures under "Fix" come from the runs named there. "Extracted" means the macro with the
core and the ladder simulated from their extracted layouts and the amplifier and the
start-up leg from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 33 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - At 5.5 V (tt, code 41) the 64/1 M3 cascode held 3.8 V and passed 1.07% of its current
       to the substrate, which the mirror copied into the VCORE branch. The amplifier's pair
       (100/2 at 4.25 to 4.4 V) passed 3 to 3.9%. VREF moved 0.9 mV/V below 4.5 V and
       4.2 mV/V above it.
     - serious
     - A narrow long second cascode M3k (4/8) above M3c takes the supply's share, and the
       amplifier's pair has a lower and an upper cascode. At 5.5 V (tt, schematic) M3k passes
       0.11% of its current at 27 °C and 0.10% at -40 °C, the worst of the current-setting
       NMOS. The pair holds less than 2 V and drops out of the substrate-current table of
       doc/operating_point.txt, and its upper cascodes pass at most 0.007%. Line regulation is at most 0.58 mV/V over the corners and
       the crossings (doc/crossings.txt, schematic).
     - line bench at every corner; the crossings' tt_cold_5v5 point; the substrate-current
       table of doc/operating_point.txt at 27 °C and -40 °C.
   * - RV2
     - PSRR at 10 kHz was 30.9 dB at slow_cold against 30 dB, with the amplifier's share at
       34.6 dB, before any layout capacitance.
     - serious
     - A cascoded first stage whose lower cascodes take a quiet gate, and a capacitor Cg equal
       to Cc from nd to vss so that the mirror supplies the current that Cc draws from x.
       Three attempts at the 40 dB stretch row are in the design notes; the third meets it.
       With the extracted core and ladder (``signoff run signoff/ostrimref.toml`` at commit
       bdf5d8a) PSRR at 10 kHz is 46.6 dB at tt, 41.8 at slow_cold and 46.8 at fast_hot:
       11.8 dB over the binding row and 1.8 dB over the stretch row at slow_cold. The output
       stage of RV9 replaced that amplifier: its x is referred to VSS, Cg is gone, and PSRR
       at 10 kHz is now 52.6, 46.0 and 55.7 dB (README, runs at commit f9665d5).
     - psrr bench at every corner on the extracted core; doc/psrr_sweep.txt and
       doc/psrr.png (``make psrr-sweep``, schematic).
   * - RV3
     - On a 10 µs ramp to 2.5 V (tt) VREF followed VDD before the core ran and peaked at
       1.36 V, 13% over its final value, and the kick fired three times.
     - moderate
     - The kick is current-limited (RV7), and a hold keeps VREF at VSS until the core's
       current reaches the amplifier, now the supply lockout of RV8. On 10 µs ramps to 2.5,
       3.6 and 5.5 V VREF peaks at most 0.24% over its final value at the three corners and
       3.05% at fs_cold (README, runs at commit f9665d5). On 10 ms ramps it peaks at most
       3.4% (doc/startup_sweep.txt).
     - startup bench, which prints vref_peak_v and vref_overshoot_pct, and the project's own
       row startup_overshoot (at most 5% at 2.5, 3.6 and 5.5 V) at every corner;
       doc/startup_sweep.txt.
   * - RV4
     - The tempco at fast_hot was 53.8 ppm/°C against 16.2 at tt, with no cause given.
     - moderate
     - No circuit change, because a single-temperature trim cannot remove a slope. The
       split and its cause are in the design notes: the low resistor card raises ID by 17%
       and tilts VCORE, while the ff MOS card alone gives 8.6 ppm/°C (doc/tempco_split.txt,
       schematic, untrimmed).
     - tempco bench at every corner; doc/tempco_split.txt (``make tempco-split``). The model
       is fitted per corner, and the model bench prints its own tempco beside the
       transistors' (model_tempco_ppm).
   * - RV5
     - The window was checked at three corners with 16 samples. The skew corners were not
       run.
     - moderate
     - ``make crossings`` (doc/crossings.txt) runs the trim range, loop, start-up and line
       benches at nine crossings, with 16 seeded samples of the trim spare at sf and fs with
       both resistor extremes. The worst spare is 2.59% (sf with high res, seed 3).
       ``make mismatch`` (doc/mismatch.txt) gives 200 samples at tt: the untrimmed VREF
       spreads by 0.49% (one sigma) and the worst spare is 6.66%. Both run on the schematic
       and hold no miss.
     - the two records, and the trim_spare row in CI.
   * - RV6
     - The README's results named commit 529c6eb while the landing ended at 3c8f57f.
     - minor
     - Every record in doc/ names the commit of the netlists that it ran on (and says when
       they held uncommitted changes), and the README's results name the run and its commit.
     - the first line of each record in doc/.
   * - RV7
     - On a 10 µs ramp to 3.6 V (tt, code 32) at a 10 ns maximum step, VCORE burst to 3.2 V
       every 2.51 µs for the whole 300 µs, also at 5.5 V and at ss and fs cold. The benches'
       0.1 to 0.2 µs steps hid it.
     - critical
     - The kick is a 10/4 mirror of the pull-up's current, so it cannot throw VCORE far past
       its final value. The start-up bench steps at 10 ns and the current and trimmed
       benches at 20 ns. doc/startup_sweep.txt (schematic) shows every 10 µs, 1 ms and 10 ms
       ramp, both dips and the pull-down of VCORE settling at 10 ns and at 5 ns at tt,
       slow_cold and fast_hot, with the same final VREF at both steps.
     - startup bench at 2.5 V (locked row) and at 3.6 and 5.5 V (the project's own row
       startup_high_supply) at every corner; doc/startup_sweep.txt (``make startup-sweep``).

Review of the plan for the layout, the model and the procedure
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 33 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RP1
     - Trimming the model and the transistors separately makes model_agreement measure the
       trim step: a model 0.6 mV low picks another code and fails by 2.8 mV.
     - serious
     - The model bench trims the transistors once and runs the model at that code and at
       codes 0 and 63, printing the model's own pick without gating on it.
     - the model bench (benches/model.py), which prints the transistors' code and the model's
       own pick (model_code) apart, at every corner.
   * - RP2
     - Once the core and the ladder are drawn, signoff simulates their extracted netlists, so
       a patch to their schematics reaches no bench.
     - serious
     - The circuit fault is planted in the amplifier, which stays schematic: Cc returned to x
       instead of the far end of Rz (tests/faults/cc_without_rz.patch), caught by the
       phase margin row on the first amplifier. On the output stage of RV9 it, and the
       removal of the hold's switch, are not caught and are listed misses in
       signoff/pending; the hold's faults are in RV13. The layout fault is a missing via on the ladder's
       tap-3 bus (tests/faults/ladder_missing_via.patch), caught by LVS. The model's fault
       is in the start-up leg, which no block fit of the model includes: the kick mirror
       drawn at the shortest length leaks from pgate at 125 °C
       (tests/faults/kick_short_length.patch), caught by model_agreement at fast_hot.
     - the [[fault]] entries of signoff/ostrimref.toml and signoff/ostrimref_ladder.toml.
   * - RP3
     - A line term fitted from the core alone misses the amplifier's supply dependence at
       the corners' own supplies.
     - serious
     - The model's supply term is fitted from the amplifier with its ladder too, quadratic in
       VDD per temperature.
     - the model bench at every corner, whose error_mv is taken at the corner's supply and at
       3.6 V (error_supply_mv, error_3v6_mv).
   * - RP4
     - A 512/8 cascode for RV1 would put about 0.29 pF on pcas and cost about 1.3 dB of PSRR
       at slow_cold.
     - serious
     - M3k is 4/8. The extracted core has 55.6 fF on pcas and 61.8 fF on pgate in all, of
       which 7.8 fF and 5.5 fF go to vss (``signoff extract signoff/ostrimref_core.toml``).
     - psrr bench on the extracted core; the substrate-current table.
   * - RP5
     - With a trim switch fully on, the kit gives the nfet_g5v0d10v5 negative thermal noise,
       so .noise reads low or NaN.
     - moderate
     - The noise run takes code 0 with the sparse solver and scales by G(code)/G(0).
     - ``make noise`` (scripts/noise.py, doc/noise.txt), which also checks that the poly
       resistors make noise; the datasheet's noise table.

Review of the whole specification
---------------------------------

The macro as landed at commit 0e4fb1b was reviewed with the core and the ladder extracted,
including probe transients at two skew corners that the sign-off corners leave out. The
skew corners fs_cold (fs, -40 °C, 5.5 V, low passives) and sf_hot (sf, 125 °C, 2.5 V, high
passives) are now a configuration of their own, signoff/ostrimref_skew.toml, and every new
row below runs there and at the three locked corners in signoff/ostrimref.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 33 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV8
     - At fs_cold on a 10 µs ramp to 5.5 V the output hold never lets go: VREF stays at
       0 V. The hold's 20/1 sink, driven from the 20/4 bias diode, parts from it at the
       skew corner and loses to the pull-up chain.
     - critical
     - A supply lockout with hysteresis asserts the hold below its trip point whatever the
       core does. Its keeper needs no bias, and it lets go once four whole 20/4 bias units
       outrun the keeper. While held, two diodes clamp x near 1.5 V, so M6 holds VREF at
       VSS. Every start-up at the six corners and three supplies settles within 85 µs with
       a peak of at most 3.05% over final. Operating points are taken from a power-up,
       because the lockout's latch made bare ones land on the held state.
     - start-up and overshoot rows at 2.5, 3.6 and 5.5 V at six corners;
       doc/hold_margin.txt (``make hold-margin``, mismatch samples at fs_cold 5.5 V and
       slow_cold 2.5 V).
   * - RV9
     - A 1 V supply step in 1 µs moves VREF by up to 36% at tt and a 3 V swing in 10 µs by
       2.9%, because x follows VDD and Cc carries each step onto VREF.
     - serious
     - The output stage is now an NMOS device with a PMOS source, and the NMOS-input first
       stage puts x on VSS through PMOS diodes on both sides and an NMOS mirror, so Cc hangs
       on no node that follows VDD. A 1 V step moves VREF by at most 1.39% and the 3 V swing
       by at most 0.97% over the six corners, and 50 µs later VREF lies within 0.046% of
       its new value.
     - supply_steps, supply_steps_settling, supply_swing and supply_swing_settling rows
       (benches/supply_events.sp) at six corners. tests/test_event_decks.py checks the
       bench's measures.
   * - RV10
     - A brown-out from 3.6 V to 1.5 or 2.0 V lets VREF follow VDD and overshoot by 21% to
       27% (tt) on the return.
     - serious
     - The lockout of RV8 holds VREF at VSS during the dip, and Cc of 4.1 pF keeps the
       release from slewing x faster than the output can follow. The peak over final is at
       most 2.4% at the six corners and VREF is back within 1% in at most 39 µs.
     - brownout_peak and brownout_recovery rows (benches/brownout.sp) at six corners;
       ``make startup-sweep`` for the slow ramps and dips.
   * - RV11
     - The start-up leg's and the hold's pull-up chains draw current for ever, and
       fast_hot reaches 16.1 to 17.3 µA against 16 µA.
     - moderate
     - The start-up leg's pull-up sits behind a cut-off latch that a copy of the core
       current sets once the core runs (the leg draws 27 to 82 nA at rest), and the hold's
       keeper is off once released. fast_hot draws at most 15.69 µA at code 63. The 10 µA
       stretch row at tt reads 10.37 µA.
     - supply_current_every_supply and supply_current rows (code 63, 2.5, 3.6 and 5.5 V)
       at six corners, and the stretch row at tt, which gates nothing and stands on
       signoff/pending.
   * - RV12
     - The core's ground returns through its guard rings, about 2 mV proportional to
       temperature.
     - moderate
     - Open. It belongs to the top cell, where the core's VSS gets a metal return to the
       pin.
     - listed on signoff/pending.
   * - RV13
     - No planted fault aims at the hold's ratio, and one fault reaches its row only
       through the 20-minute model bench.
     - minor
     - Two faults aim at the hold's ratio in signoff/ostrimref_skew.toml. The sink units
       drawn 2 µm wide in place of 20 µm (tests/faults/hold_sink_narrow.patch) never let go
       at fs_cold 5.5 V, and the start-up row catches it. The sink drawn as one unit
       (tests/faults/hold_sink_one_unit.patch) still outruns the keeper 1.7 times and no row
       catches it; it stands on signoff/pending as a listed miss.
     - faults check of signoff/ostrimref_skew.toml (spec:startup).

Review of the plan for the output stage and the whole macro drawn
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 33 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RQ1
     - A 1 V/µs fall asks about 2 µA of sink at x, and the first stage has 0.8 to 1.2 µA;
       more standing current breaks the supply-current row and moves the unity gain onto
       p2.
     - critical
     - Confirmed, and also found that Cc injects 2 pC per volt into VREF even when x follows
       VDD. Cc now hangs between x, referred to VSS, and VREF (RV9).
     - the supply-step rows at six corners.
   * - RQ2
     - A hold gated off once the core runs fails the dip to 1.5 V, and a pull-up fed only
       from a bias is zero on a slow ramp.
     - critical
     - The lockout asserts below its trip point whatever the core does and keeps a keeper
       that needs no bias (RV8).
     - the brown-out rows; the slow ramps of ``make startup-sweep``.
   * - RQ3
     - A settling band around the value before a 3 V event, or a fixed bound on an
       untrimmed deck, would fail a good circuit.
     - serious
     - Settling is judged against the new settled value and peaks over the run's own final
       value.
     - benches/supply_events.sp and benches/brownout.sp, and their measure tests.
   * - RQ4
     - Slow ramps at a 10 ns step in CI take hours.
     - serious
     - CI keeps the 10 µs ramps, the steps and the dips. The slow ramps stay in
       ``make startup-sweep``.
     - doc/startup_sweep.txt.
   * - RQ5
     - Layout-only fault patches are LVS slips, and the top configuration's rows miss its
       wiring.
     - moderate
     - For the whole macro drawn; nothing is drawn in this step.
     - listed on signoff/pending.

Review of the output stage at every supply
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 33 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV14
     - At sf, -40 °C, 2.5 V the core holds a low-current state and VREF sits at 0.34 V.
     - critical
     - The kick lets go only once a detector reads ID·R above about half its running value.
     - startup rows at sf_cold; doc/crossings.txt.
