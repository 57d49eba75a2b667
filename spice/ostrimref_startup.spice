* ostrimref_startup: current-limited kick, released on the core's current, pull-up cut off once the core runs

.subckt ostrimref_startup vdd vss pgate vcore a b

* weak pull-up behind a cut-off device
* The chain's gates sit on vcore, so the pull-up weakens as the core starts. Once the
* core runs, cut sits at VDD and the chain carries no current at any supply.
xmcut pu0 cut vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; small gate, little coupling from VDD onto cut
xmpu_0 pu1 vcore pu0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; W/L 1/286 in all
xmpu_1 pu2 vcore pu1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpu_2 pu3 vcore pu2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpu_3 pu4 vcore pu3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpu_4 pu5 vcore pu4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpu_5 kg vcore pu5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick, a mirror of the pull-up current
* The kick is held to ten times the pull-up's current. A 1/1 kick on kg threw vcore
* to 3.2 V and, with the sense on vcore, kept firing every 2.5 us at 3.6 and 5.5 V.
xmkd kg kg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode
xmkick pgate kg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; ten times the pull-up

* sense, on vcore and on the detector in series
* The detector alone cannot tell a dead core: with no current in the core its output
* keeps whatever level it had, so vcore must be up as well. vcore alone cannot tell
* the core's low-current state (vcore near 0.7 V, 2.5 mV across R), which overlaps
* the sense's threshold at sf, -40 C.
xmsense kg vcore sn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; W/L 2 outruns the pull-up once vcore passes about 0.75 V
xmsenr sn run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; same size, gate swings rail to rail

* core-current detector
* A copy of M2 on a against five copies of an M3 unit on b. Per unit, M2 runs 6.5 times
* M3's current at the operating point and the same current at ID*R = 0, so run goes
* high where ID*R passes N*VT*ln(2.5), about 41 mV at -40 C against 68 to 76 mV
* running and 2.5 mV in the low-current state.
xmda dd a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1/32 of M2's W, 20 to 70 nA running
xmdb_0 run b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; five units of the same shape as xmda
xmdb_1 run b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdb_2 run b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdb_3 run b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdb_4 run b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp dd dd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; diode
xmdc_0 run dd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two units, so the trip is at a per-unit ratio of 5/2
xmdc_1 run dd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrun run vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; holds run low on the supply ramp, while both sides carry almost nothing

* cut-off latch
* A copy of the core current lifts cut, and two units of the kick diode hold it down while
* the pull-up runs. The kick's own current flows through M0 and reaches the copy too, so
* the copy must stay well below the latch until the sense has taken kg down.
xmcopy cut pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 1/21 to 1/37 of M0's current, a quarter of the latch's pull or less during the kick
xmlatch_0 cut kg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two units of the kick diode
xmlatch_1 cut kg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccut cut vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; holds cut near VSS on a fast ramp, yet the copy keeps it within about 0.5 V of a 3 V step in 1 us

* re-arm
* When vcore falls while the core still carries current, as when VCORE is pulled low,
* a second copy lifts rearm and clears the latch before the core's current has gone.
* The sense device is kept weak so that the copy also wins at the core's low-current DC
* solutions (VCORE near 0.6 V, ID near 25 nA). With a 1/4 device the trimmed benches'
* operating points settled there with the pull-up cut off. This copy is the leg's only
* current at rest.
xmarm_0 arm1 pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; six in series, 4 to 8 nA at rest
xmarm_1 arm2 pgate arm1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmarm_2 arm3 pgate arm2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmarm_3 arm4 pgate arm3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmarm_4 arm5 pgate arm4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmarm_5 rearm pgate arm5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmarmsense rearm vcore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; lets rearm go once vcore falls below 0.60 to 0.97 V, by corner
xmreset cut rearm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small gate, so the copy charges rearm within the 1 us pull

* wire loads, estimates until drawn
cwire_kg kg vss 2f
cwire_cut cut vss 2f
cwire_rearm rearm vss 2f
cwire_sn sn vss 1f
cwire_run run vss 2f
cwire_dd dd vss 2f

.ends ostrimref_startup
