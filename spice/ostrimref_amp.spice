* ostrimref_amp: two-stage Miller amplifier, NMOS input

.subckt ostrimref_amp vdd vss inp inn out ibias

* bias diode and tail, one 20/4 unit repeated
xmb ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; unit of every bias mirror, L = 4 for output resistance
xmt_0 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; two units, 1.0 uA tail
xmt_1 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, two devices a side for a common-centroid layout
xm1_0 x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58  ; W/L 100 a side, weak inversion leaves the tail 0.12 V at slow_cold
xm1_1 x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xm2_0 nd inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xm2_1 nd inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58

* mirror load
xm3 nd nd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=28 l=3.5 ad=8.12 as=8.12 pd=56.58 ps=56.58  ; 98 um2 brings the offset sigma to 1.8 mV, W/L 8 keeps its pole near 2 MHz
xm4 x nd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=28 l=3.5 ad=8.12 as=8.12 pd=56.58 ps=56.58

* second stage
xm6 out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58  ; W/L 70, gm near 130 uS for 6 to 10 uA, small gate on x
xm7_0 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; eight units, 4 uA sink
xm7_1 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_2 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_3 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_4 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_5 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_6 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7_7 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* compensation, Rz from the core's resistor unit
* The zero sits near the loop's unity gain, below p2, to win back the phase that
* the input pair's 0.75 pF a side costs at fb. A zero placed on p2 left 50 deg at fast_hot.
xrz_0 x rz_1 vss sky130_fd_pr__res_high_po_0p69 l=30  ; nine units, 131 kohm puts the zero near 0.8 MHz
xrz_1 rz_1 rz_2 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_2 rz_2 rz_3 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_3 rz_3 rz_4 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_4 rz_4 rz_5 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_5 rz_5 rz_6 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_6 rz_6 rz_7 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_7 rz_7 rz_8 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_8 rz_8 nc vss sky130_fd_pr__res_high_po_0p69 l=30
xcc nc out sky130_fd_pr__cap_mim_m3_1 w=28 l=28  ; 1.57 pF, loop unity gain 0.52 MHz at slow_cold, code 63

* VTAP filter
* VTAP comes from a 0.8 Mohm tap, so without this cap the tail drags inp along
* through Cgs above 100 kHz and the pair loses about 30% of its gm near unity gain.
xcf inp vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28  ; 1.57 pF, VTAP then moves about 10% of inn

* output hold until the bias flows
* With no bias current the first stage leaves x floating low, and M6 pulls VREF up
* with VDD during the supply ramp. A copy of the bias against a weak pull-up drives
* an inverter, which holds x at VDD until the core's current reaches the amplifier.
xmhn hn ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; W/L 20, four bias units in one short device, sinks about 2 uA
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

* wire loads, estimates until drawn
cwire_nd nd vss 5f
cwire_x x vss 5f
cwire_tail tail vss 5f
cwire_ibias ibias vss 5f
cwire_nc nc vss 5f
cwire_out out vss 10f
cwire_hn hn vss 2f
cwire_hb hb vss 2f

.ends ostrimref_amp
