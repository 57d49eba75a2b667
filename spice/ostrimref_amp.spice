* ostrimref_amp: two-stage Miller amplifier, NMOS input, NMOS output device

.subckt ostrimref_amp vdd vss inp inn out ibias

* bias diode, one 20/4 unit repeated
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
xmb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; unit of every NMOS bias mirror, L = 4 for output resistance
xcb ibias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; 1 pF holds the cascode gates still through supply steps

* PMOS bias for the output source
xmbp pbc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; one bias unit
xmbc pb ibias pbc vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; cascode, keeps the unit's VDS at every supply
xmpb pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; unit of the output source, L = 8 against impact ionization at 5.5 V

* tail
xmt tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; one unit, 0.5 uA, slews x at 0.12 V/us through Cc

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
xm1k na hi m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; one bias unit
xm2k nd hi m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* upper cascode bias, three diodes fed from the mirror
xmhi hi nd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=3.5 ad=0.81 as=0.81 pd=6.18 ps=6.18  ; a fifth of M3, up to 120 nA
xmd3 hi hi h2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; W/L 1/8, three put hi near 3.6 V at 5.5 V, tt
xmd2 h2 h2 h1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1 h1 h1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS loads, a diode on each side
xm3 nd nd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; 49 um2, small enough that the mirror poles sit near 2.5 MHz
xm5 na na vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

* copies onto x
* x is referred to VSS, so it need not follow VDD. The inn side sources into x and the
* inp side sinks from it through an NMOS mirror.
xm4 x nd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; equal to M3
xm8 ng na vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=3.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; equal to M5, near M4's VSD, so most of their substrate currents cancel at x (1.7 nA left at 5.5 V, tt)
xm9 ng ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 25 um2, its pole above 2 MHz
xm10 x ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second stage, NMOS sink and PMOS source
* A PMOS output device puts x on VDD, and then Cc carries every supply step onto VREF.
xm7_0 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; eleven units, 6 uA at tt, above the ladder's 4.4 uA at code 63 at every corner
xm7_1 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7_2 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7_3 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7_4 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7_5 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7_6 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7_7 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7_8 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7_9 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7_10 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6 out x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; W/L 80, gm near 100 uS at 2 to 4 uA

* compensation, Rz from the core's resistor unit
xrz_0 x rz_1 vss sky130_fd_pr__res_high_po_0p69 l=30  ; six units, 88 kohm, 13.5 dB of gain margin or more; twelve left 6.8 dB
xrz_1 rz_1 rz_2 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_2 rz_2 rz_3 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_3 rz_3 rz_4 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_4 rz_4 rz_5 vss sky130_fd_pr__res_high_po_0p69 l=30
xrz_5 rz_5 nc vss sky130_fd_pr__res_high_po_0p69 l=30
* Cc is sized for slew, not for phase margin. The tail must move x through Cc more slowly
* than the output source, less the ladder's current, can lift the 10 pF load, or VREF
* overshoots after the hold lets go (8.1% at fs_cold with one unit).
xcc_0 nc out sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; two units, 4.1 pF
xcc_1 nc out sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* VTAP filter
* VTAP comes from a 0.8 Mohm tap. The filter holds the amplifier's input through the
* core's own swing on a supply step and keeps the tail from dragging inp along.
xcf_0 inp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; five of Cc's shape, 5.1 pF and 4 us with the tap
xcf_1 inp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf_2 inp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf_3 inp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf_4 inp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* output hold until the bias flows
* While held, a current from two output-source units lifts x until a diode pair clamps
* it near 1.5 V, so M6 holds VREF at VSS, and hi is lifted to VDD. release is low while
* held. The hold is on by default, asserts whenever VDD falls below the lockout's trip
* point, and lets go only above it once the bias units on nb outrun the keeper. Every
* internal node is a current against a switch, so none rests at mid-rail.

* supply sense, fed from the bias
* The NMOS part of the stack is kept short. Its gates tie sensep to VSS, so on a
* supply fall sensep lags, the copies starve, and with four NMOS a fall from 5.5 V
* to 2.5 V in 10 us tripped the lockout at ss and fs cold.
xmsp_0 sensep1 sensep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; three in series, W/L 1/143, dense enough to hold the trip within 0.25 V over corners
xmsp_1 sensep2 sensep sensep1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp_2 sensep sensep sensep2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn_0 sensep sensep sensen1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; three in series, W/L 1/143
xmsn_1 sensen1 sensep sensen2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn_2 sensen2 sensep sensen vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmss_0 sensen nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; three units of W/L 0.05 cap the sense current near 4% of a bias unit
xmss_1 sensen nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmss_2 sensen nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lockout comparator
* Three copies of the sense stack against three sink units: supplyok is high while
* the sense branch carries one sink unit. While held, a fourth unit raises the
* rising trip point by 0.12 to 0.16 V.
xmok0_0 ok0_1 sensep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; three copies of the sense stack
xmok0_1 ok0_2 sensep ok0_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmok0_2 supplyok sensep ok0_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmok1_0 ok1_1 sensep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmok1_1 ok1_2 sensep ok1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmok1_2 supplyok sensep ok1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmok2_0 ok2_1 sensep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmok2_1 ok2_2 sensep ok2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmok2_2 supplyok sensep ok2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmokn_0 supplyok nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; three sink units
xmokn_1 supplyok nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmokn_2 supplyok nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmokh_0 okhyst nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; a fourth unit while held
xmoks supplyok hn okhyst vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch, W/L 1 against the unit's 0.05, so it sets nothing

* hold node, high while held
xmup hn supplyok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; asserts the hold below the trip point, small gate on supplyok
xmen hn supplyok hsink vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; lets the bias units reach hn above the trip point
xmhn_0 hsink nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; four bias units, at least three times the keeper at fs_cold 5.5 V
xmhn_1 hsink nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmhn_2 hsink nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmhn_3 hsink nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* keeper, on with no bias at all
xmkp_0 keep1 release vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 24 in series, 0.28 uA at fs_cold 5.5 V; off once released
xmkp_1 keep2 vss keep1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_2 keep3 vss keep2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_3 keep4 vss keep3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_4 keep5 vss keep4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_5 keep6 vss keep5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_6 keep7 vss keep6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_7 keep8 vss keep7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_8 keep9 vss keep8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_9 keep10 vss keep9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_10 keep11 vss keep10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_11 keep12 vss keep11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_12 keep13 vss keep12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_13 keep14 vss keep13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_14 keep15 vss keep14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_15 keep16 vss keep15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_16 keep17 vss keep16 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_17 keep18 vss keep17 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_18 keep19 vss keep18 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_19 keep20 vss keep19 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_20 keep21 vss keep20 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_21 keep22 vss keep21 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_22 keep23 vss keep22 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp_23 hn vss keep23 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchn hn vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; 52 fF to VDD keeps hn up during fast ramps, where the keeper is too weak

* release gate
xmrn release hn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; W/L 1, far stronger than the release copy's 1/143
xmrp_0 release1 sensep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; a copy of the sense current, nothing without bias
xmrp_1 release2 sensep release1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrp_2 release sensep release2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold devices
* x is clamped rather than lifted to VDD. From VDD it slewed 4.6 V at 5.5 V after the
* release, and VREF overshot by 8% at fs_cold.
xmhsrc_0 hs pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; two output-source units, twice the tail
xmhsrc_1 hs pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmhold x release hs vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch, small drain on x
xmcl_0 x x cl vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; two diodes, off below about 1.2 V where x works
xmcl_1 cl cl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* hi takes its current from the first stage, so it is lifted to VDD during the hold.
xmhs hi release vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; W/L 1, off once the hold lets go

* hold wire loads, estimates until drawn
cwire_sensep sensep vss 2f
cwire_sensen sensen vss 2f
cwire_supplyok supplyok vss 2f
cwire_hn hn vss 2f
cwire_hsink hsink vss 2f
cwire_release release vss 2f
cwire_sensep1 sensep1 vss 1f
cwire_sensep2 sensep2 vss 1f
cwire_sensen1 sensen1 vss 1f
cwire_sensen2 sensen2 vss 1f
cwire_ok0_1 ok0_1 vss 1f
cwire_ok0_2 ok0_2 vss 1f
cwire_ok1_1 ok1_1 vss 1f
cwire_ok1_2 ok1_2 vss 1f
cwire_ok2_1 ok2_1 vss 1f
cwire_ok2_2 ok2_2 vss 1f
cwire_okhyst okhyst vss 1f
cwire_release1 release1 vss 1f
cwire_release2 release2 vss 1f

cwire_hs hs vss 2f
cwire_cl cl vss 2f

* wire loads, estimates until drawn
cwire_nd nd vss 5f
cwire_na na vss 5f
cwire_ng ng vss 5f
cwire_x x vss 5f
cwire_tail tail vss 5f
cwire_ibias ibias vss 5f
cwire_nc nc vss 5f
cwire_out out vss 10f
cwire_n1 n1 vss 5f
cwire_n2 n2 vss 5f
cwire_hi hi vss 2f
cwire_m1 m1 vss 3f
cwire_m2 m2 vss 3f
cwire_nb nb vss 5f
cwire_pb pb vss 5f
cwire_pbc pbc vss 3f

.ends ostrimref_amp
