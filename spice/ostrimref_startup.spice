* ostrimref_startup: current-limited kick, released on vcore

.subckt ostrimref_startup vdd vss pgate vcore

* weak pull-up, six long PMOS in series
* The gates sit on vcore, so the pull-up weakens as the core starts.
xmpu_0 pu1 vcore vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; W/L 1/286 in all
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

* sense
xmsense kg vcore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; W/L 2 outruns the pull-up once vcore passes about 0.75 V

* wire loads, estimates until drawn
cwire_kg kg vss 2f

.ends ostrimref_startup
