* ostrimref_amp: two-stage Miller amplifier, NMOS input, cascoded first stage

.subckt ostrimref_amp vdd vss inp inn out ibias

* bias diode and tail, one 20/4 unit repeated
* The bias current flows through Rb before the diode, so ibias sits a PTAT drop above
* nb and serves as the lower cascodes' gate. nb sets every current.
xrb_0 ibias rb_1 vss sky130_fd_pr__res_high_po_0p69 l=400  ; eight segments, 1.6 Mohm lifts ibias 0.8 V above nb
xrb_1 rb_1 rb_2 vss sky130_fd_pr__res_high_po_0p69 l=400
xrb_2 rb_2 rb_3 vss sky130_fd_pr__res_high_po_0p69 l=400
xrb_3 rb_3 rb_4 vss sky130_fd_pr__res_high_po_0p69 l=400
xrb_4 rb_4 rb_5 vss sky130_fd_pr__res_high_po_0p69 l=400
xrb_5 rb_5 rb_6 vss sky130_fd_pr__res_high_po_0p69 l=400
xrb_6 rb_6 rb_7 vss sky130_fd_pr__res_high_po_0p69 l=400
xrb_7 rb_7 nb vss sky130_fd_pr__res_high_po_0p69 l=400
xmb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; unit of every bias mirror, L = 4 for output resistance
xmt_0 tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; two units, 1.0 uA tail
xmt_1 tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, two devices a side for a common-centroid layout
xm1_0 n1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58  ; W/L 100 a side, weak inversion leaves the tail 0.12 V at slow_cold
xm1_1 n1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xm2_0 n2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xm2_1 n2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58

* lower cascodes
* Their gates sit on the quiet ibias, so the pair's drains stay at 0.4 to 0.75 V at every
* supply and the pair's Cgd carries no supply ripple onto VTAP.
xm1c m1 ibias n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; one bias unit, leaves the pair 0.3 to 0.4 V of VDS
xm2c m2 ibias n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* upper cascodes, for impact ionization
* At 5.5 V they take the supply's share above about 2 V, so no NMOS of the signal path
* sees more than 2.9 V. Below about 3.6 V hi rides VDD and they work as switches.
xm1k x hi m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; one bias unit, small drain on x
xm2k nd hi m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* upper cascode bias, three diodes fed from the mirror
xmhi hi nd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=3.5 ad=0.81 as=0.81 pd=6.18 ps=6.18  ; a tenth of M3, up to 120 nA
xmd3 hi hi h2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; W/L 1/8, three put hi near 3.6 V at 5.5 V, tt
xmd2 h2 h2 h1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1 h1 h1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keepers
* Each side's cascodes carry 0.4 of a bias unit more than the pair. While the first stage slews at
* start-up, M3 then stays on and n2 cannot float up, so nd and its 2 pF need not
* recover. Without them VREF overshot by 5.5% at slow_cold.
xmk1 n1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; W/L 2, 0.4 of a bias unit
xmk2 n2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load
xm3 nd nd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=28 l=3.5 ad=8.12 as=8.12 pd=56.58 ps=56.58  ; 98 um2 brings the offset sigma to 1.8 mV
xm4 x nd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=28 l=3.5 ad=8.12 as=8.12 pd=56.58 ps=56.58

* second stage
xm6 out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58  ; W/L 70, gm near 130 uS for 6 to 10 uA, small gate on x
xm7_0 out nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; eight units, 4 uA sink
xm7_1 out nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_2 out nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_3 out nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_4 out nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_5 out nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_6 out nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_7 out nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* compensation, Rz from the core's resistor unit
* The zero sits near the loop's unity gain, below p2, to win back the phase that
* the input pair's 0.75 pF a side costs at fb and that the cascodes and Cg cost inside.
xrz_0 x rz_1 vss sky130_fd_pr__res_high_po_0p69 l=30  ; nine units, 131 kohm puts the zero near 0.6 MHz
xrz_1 rz_1 rz_2 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_2 rz_2 rz_3 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_3 rz_3 rz_4 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_4 rz_4 rz_5 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_5 rz_5 rz_6 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_6 rz_6 rz_7 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_7 rz_7 rz_8 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_8 rz_8 nc vss sky130_fd_pr__res_high_po_0p69 l=30
xcc nc out sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; 2.05 pF, 64 deg at fast_hot, code 0

* supply share of Cc, returned through the mirror
* Above the dominant pole x follows VDD, and Cc draws jwCc*vdd from x. Cg draws the
* same from nd, which M4 copies into x, so the loop need not supply it.
xcg nd vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; equal to Cc, MIM like it so the ratio holds

* VTAP filter
* VTAP comes from a 0.8 Mohm tap, so without this cap the tail drags inp along
* through Cgs above 100 kHz and the pair loses about 30% of its gm near unity gain.
xcf inp vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28  ; 1.57 pF, VTAP then moves about 10% of inn

* output hold until the bias flows
* With no bias current the first stage leaves x floating low, and M6 pulls VREF up
* with VDD during the supply ramp. A copy of the bias against a weak pull-up drives
* an inverter, which holds x at VDD until the core's current reaches the amplifier.
xmhn hn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; W/L 20, four bias units in one short device, sinks about 2 uA
xmhp_0 hp1 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak pull-up, six in series: 0.06 to 1.1 uA from 2.5 to 5.5 V
xmhp_1 hp2 vss hp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp_2 hp3 vss hp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp_3 hp4 vss hp3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp_4 hp5 vss hp4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp_5 hn vss hp5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchn hn vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; 52 fF to VDD keeps hn up during fast ramps, where the pull-up is too weak
xmin hb hn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; inverter, W/L 1, trips near VDD/2
xmip hb hn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhold x hb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; holds M6 off, small drain on x
* hi takes its current from the first stage, so it is lifted to VDD during the hold.
* The cascodes then start without relying on Cg pulling nd down on the supply ramp.
xmhs hi hb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; W/L 1, off once the hold lets go

* wire loads, estimates until drawn
cwire_nd nd vss 5f
cwire_x x vss 5f
cwire_tail tail vss 5f
cwire_ibias ibias vss 5f
cwire_nc nc vss 5f
cwire_out out vss 10f
cwire_hn hn vss 2f
cwire_hb hb vss 2f
cwire_n1 n1 vss 5f
cwire_n2 n2 vss 5f
cwire_hi hi vss 2f
cwire_m1 m1 vss 3f
cwire_m2 m2 vss 3f
cwire_nb nb vss 5f

.ends ostrimref_amp
