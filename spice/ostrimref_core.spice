* ostrimref_core: weak-inversion peaking current mirror with tap divider
* The MOS devices are hand-written. The resistor strings between the markers are
* typed out by scripts/gen_core_strings.py from ostrimref/core.py.

.subckt ostrimref_core vdd vss vcore vtap pgate ibias a b
* a and b are brought out for the start-up leg, which reads ID*R between them.

* peaking pair, one 16/8 unit repeated
xm2_0 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; two units, 256 um2 for 0.5 mV sigma, IC near 0.15
xm2_1 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_0 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 16 units, K3/K2 = 8
xm3_1 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_2 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_3 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_4 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_5 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_6 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_7 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_8 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_9 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_10 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_11 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_12 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_13 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_14 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3_15 m3d b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* M3 cascode
* Its gate sits on VGS2, so M3's drain stays near 4 VT at any current. A gate on
* vcore gave a second operating point with M3 in triode near vcore = 0.7 V.
xm3c m3e a m3d vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  ; W/L 64 against M2's 4

* second M3 cascode, for impact ionization
* It takes the supply's share above M3c at L = 8, where the card's substrate
* current is eight times smaller, and puts only a narrow drain on pcas. Its gate
* sits two diodes up, so M3c keeps about 0.7 V and M3k carries the rest.
xm3k pcas hi2 m3e vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; W/L 1/2
xmh hi2 pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; W/L 1/10, 0.12 uA at 5.5 V for the two diodes
xmh1 hi2 hi2 hi1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh2 hi1 hi1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror, self-biased cascodes
xm0_0 x0 pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; two units, 160 um2, overdrive near 0.2 V
xm0_1 x0 pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1_0 x1 pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1_1 x1 pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* L = 8 on the cascodes: the card's impact ionization at L = 2 adds 20% to the
* drain current of M1c at VSD = 4 V, against 0.3% at L = 8.
xm0c_0 pgate pcas x0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; W/L 2 keeps VSG below pgate - pcas
xm0c_1 pgate pcas x0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1c_0 vcore pcas x1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1c_1 vcore pcas x1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* amplifier bias leg
xm4 x4 pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; one unit, half of ID
xm4c ibias pcas x4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* strings: begin, written by scripts/gen_core_strings.py

* r1, 24 units
xrr1_0 vcore r1_1 vss sky130_fd_pr__res_high_po_0p69 l=30  ; R1, ID*R1 cancels the fall of VGS2
xrr1_1 r1_1 r1_2 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_2 r1_2 r1_3 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_3 r1_3 r1_4 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_4 r1_4 r1_5 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_5 r1_5 r1_6 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_6 r1_6 r1_7 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_7 r1_7 r1_8 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_8 r1_8 r1_9 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_9 r1_9 r1_10 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_10 r1_10 r1_11 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_11 r1_11 r1_12 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_12 r1_12 r1_13 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_13 r1_13 r1_14 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_14 r1_14 r1_15 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_15 r1_15 r1_16 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_16 r1_16 r1_17 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_17 r1_17 r1_18 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_18 r1_18 r1_19 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_19 r1_19 r1_20 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_20 r1_20 r1_21 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_21 r1_21 r1_22 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_22 r1_22 r1_23 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr1_23 r1_23 a vss sky130_fd_pr__res_high_po_0p69 l=30

* r, 8 units
xrr_0 a r_1 vss sky130_fd_pr__res_high_po_0p69 l=30  ; R, 117 kohm sets ID near 0.85 uA through M2
xrr_1 r_1 r_2 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr_2 r_2 r_3 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr_3 r_3 r_4 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr_4 r_4 r_5 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr_5 r_5 r_6 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr_6 r_6 r_7 vss sky130_fd_pr__res_high_po_0p69 l=30
xrr_7 r_7 b vss sky130_fd_pr__res_high_po_0p69 l=30

* tapt, 69 units
xrtapt_0 vcore tapt_1 vss sky130_fd_pr__res_high_po_0p69 l=30  ; tap divider, 5.9 Mohm draws 0.19 uA (22% of ID), inside the fit
xrtapt_1 tapt_1 tapt_2 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_2 tapt_2 tapt_3 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_3 tapt_3 tapt_4 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_4 tapt_4 tapt_5 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_5 tapt_5 tapt_6 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_6 tapt_6 tapt_7 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_7 tapt_7 tapt_8 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_8 tapt_8 tapt_9 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_9 tapt_9 tapt_10 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_10 tapt_10 tapt_11 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_11 tapt_11 tapt_12 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_12 tapt_12 tapt_13 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_13 tapt_13 tapt_14 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_14 tapt_14 tapt_15 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_15 tapt_15 tapt_16 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_16 tapt_16 tapt_17 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_17 tapt_17 tapt_18 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_18 tapt_18 tapt_19 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_19 tapt_19 tapt_20 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_20 tapt_20 tapt_21 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_21 tapt_21 tapt_22 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_22 tapt_22 tapt_23 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_23 tapt_23 tapt_24 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_24 tapt_24 tapt_25 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_25 tapt_25 tapt_26 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_26 tapt_26 tapt_27 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_27 tapt_27 tapt_28 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_28 tapt_28 tapt_29 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_29 tapt_29 tapt_30 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_30 tapt_30 tapt_31 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_31 tapt_31 tapt_32 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_32 tapt_32 tapt_33 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_33 tapt_33 tapt_34 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_34 tapt_34 tapt_35 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_35 tapt_35 tapt_36 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_36 tapt_36 tapt_37 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_37 tapt_37 tapt_38 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_38 tapt_38 tapt_39 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_39 tapt_39 tapt_40 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_40 tapt_40 tapt_41 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_41 tapt_41 tapt_42 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_42 tapt_42 tapt_43 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_43 tapt_43 tapt_44 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_44 tapt_44 tapt_45 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_45 tapt_45 tapt_46 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_46 tapt_46 tapt_47 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_47 tapt_47 tapt_48 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_48 tapt_48 tapt_49 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_49 tapt_49 tapt_50 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_50 tapt_50 tapt_51 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_51 tapt_51 tapt_52 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_52 tapt_52 tapt_53 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_53 tapt_53 tapt_54 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_54 tapt_54 tapt_55 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_55 tapt_55 tapt_56 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_56 tapt_56 tapt_57 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_57 tapt_57 tapt_58 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_58 tapt_58 tapt_59 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_59 tapt_59 tapt_60 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_60 tapt_60 tapt_61 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_61 tapt_61 tapt_62 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_62 tapt_62 tapt_63 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_63 tapt_63 tapt_64 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_64 tapt_64 tapt_65 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_65 tapt_65 tapt_66 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_66 tapt_66 tapt_67 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_67 tapt_67 tapt_68 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapt_68 tapt_68 vtap vss sky130_fd_pr__res_high_po_0p69 l=30

* tapb, 331 units
xrtapb_0 vtap tapb_1 vss sky130_fd_pr__res_high_po_0p69 l=30  ; a = 331/400 puts VTAP near 0.915 V
xrtapb_1 tapb_1 tapb_2 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_2 tapb_2 tapb_3 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_3 tapb_3 tapb_4 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_4 tapb_4 tapb_5 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_5 tapb_5 tapb_6 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_6 tapb_6 tapb_7 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_7 tapb_7 tapb_8 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_8 tapb_8 tapb_9 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_9 tapb_9 tapb_10 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_10 tapb_10 tapb_11 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_11 tapb_11 tapb_12 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_12 tapb_12 tapb_13 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_13 tapb_13 tapb_14 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_14 tapb_14 tapb_15 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_15 tapb_15 tapb_16 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_16 tapb_16 tapb_17 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_17 tapb_17 tapb_18 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_18 tapb_18 tapb_19 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_19 tapb_19 tapb_20 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_20 tapb_20 tapb_21 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_21 tapb_21 tapb_22 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_22 tapb_22 tapb_23 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_23 tapb_23 tapb_24 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_24 tapb_24 tapb_25 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_25 tapb_25 tapb_26 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_26 tapb_26 tapb_27 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_27 tapb_27 tapb_28 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_28 tapb_28 tapb_29 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_29 tapb_29 tapb_30 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_30 tapb_30 tapb_31 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_31 tapb_31 tapb_32 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_32 tapb_32 tapb_33 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_33 tapb_33 tapb_34 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_34 tapb_34 tapb_35 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_35 tapb_35 tapb_36 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_36 tapb_36 tapb_37 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_37 tapb_37 tapb_38 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_38 tapb_38 tapb_39 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_39 tapb_39 tapb_40 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_40 tapb_40 tapb_41 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_41 tapb_41 tapb_42 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_42 tapb_42 tapb_43 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_43 tapb_43 tapb_44 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_44 tapb_44 tapb_45 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_45 tapb_45 tapb_46 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_46 tapb_46 tapb_47 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_47 tapb_47 tapb_48 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_48 tapb_48 tapb_49 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_49 tapb_49 tapb_50 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_50 tapb_50 tapb_51 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_51 tapb_51 tapb_52 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_52 tapb_52 tapb_53 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_53 tapb_53 tapb_54 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_54 tapb_54 tapb_55 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_55 tapb_55 tapb_56 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_56 tapb_56 tapb_57 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_57 tapb_57 tapb_58 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_58 tapb_58 tapb_59 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_59 tapb_59 tapb_60 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_60 tapb_60 tapb_61 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_61 tapb_61 tapb_62 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_62 tapb_62 tapb_63 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_63 tapb_63 tapb_64 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_64 tapb_64 tapb_65 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_65 tapb_65 tapb_66 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_66 tapb_66 tapb_67 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_67 tapb_67 tapb_68 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_68 tapb_68 tapb_69 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_69 tapb_69 tapb_70 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_70 tapb_70 tapb_71 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_71 tapb_71 tapb_72 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_72 tapb_72 tapb_73 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_73 tapb_73 tapb_74 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_74 tapb_74 tapb_75 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_75 tapb_75 tapb_76 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_76 tapb_76 tapb_77 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_77 tapb_77 tapb_78 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_78 tapb_78 tapb_79 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_79 tapb_79 tapb_80 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_80 tapb_80 tapb_81 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_81 tapb_81 tapb_82 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_82 tapb_82 tapb_83 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_83 tapb_83 tapb_84 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_84 tapb_84 tapb_85 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_85 tapb_85 tapb_86 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_86 tapb_86 tapb_87 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_87 tapb_87 tapb_88 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_88 tapb_88 tapb_89 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_89 tapb_89 tapb_90 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_90 tapb_90 tapb_91 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_91 tapb_91 tapb_92 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_92 tapb_92 tapb_93 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_93 tapb_93 tapb_94 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_94 tapb_94 tapb_95 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_95 tapb_95 tapb_96 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_96 tapb_96 tapb_97 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_97 tapb_97 tapb_98 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_98 tapb_98 tapb_99 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_99 tapb_99 tapb_100 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_100 tapb_100 tapb_101 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_101 tapb_101 tapb_102 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_102 tapb_102 tapb_103 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_103 tapb_103 tapb_104 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_104 tapb_104 tapb_105 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_105 tapb_105 tapb_106 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_106 tapb_106 tapb_107 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_107 tapb_107 tapb_108 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_108 tapb_108 tapb_109 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_109 tapb_109 tapb_110 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_110 tapb_110 tapb_111 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_111 tapb_111 tapb_112 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_112 tapb_112 tapb_113 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_113 tapb_113 tapb_114 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_114 tapb_114 tapb_115 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_115 tapb_115 tapb_116 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_116 tapb_116 tapb_117 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_117 tapb_117 tapb_118 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_118 tapb_118 tapb_119 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_119 tapb_119 tapb_120 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_120 tapb_120 tapb_121 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_121 tapb_121 tapb_122 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_122 tapb_122 tapb_123 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_123 tapb_123 tapb_124 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_124 tapb_124 tapb_125 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_125 tapb_125 tapb_126 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_126 tapb_126 tapb_127 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_127 tapb_127 tapb_128 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_128 tapb_128 tapb_129 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_129 tapb_129 tapb_130 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_130 tapb_130 tapb_131 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_131 tapb_131 tapb_132 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_132 tapb_132 tapb_133 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_133 tapb_133 tapb_134 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_134 tapb_134 tapb_135 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_135 tapb_135 tapb_136 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_136 tapb_136 tapb_137 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_137 tapb_137 tapb_138 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_138 tapb_138 tapb_139 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_139 tapb_139 tapb_140 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_140 tapb_140 tapb_141 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_141 tapb_141 tapb_142 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_142 tapb_142 tapb_143 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_143 tapb_143 tapb_144 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_144 tapb_144 tapb_145 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_145 tapb_145 tapb_146 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_146 tapb_146 tapb_147 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_147 tapb_147 tapb_148 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_148 tapb_148 tapb_149 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_149 tapb_149 tapb_150 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_150 tapb_150 tapb_151 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_151 tapb_151 tapb_152 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_152 tapb_152 tapb_153 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_153 tapb_153 tapb_154 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_154 tapb_154 tapb_155 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_155 tapb_155 tapb_156 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_156 tapb_156 tapb_157 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_157 tapb_157 tapb_158 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_158 tapb_158 tapb_159 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_159 tapb_159 tapb_160 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_160 tapb_160 tapb_161 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_161 tapb_161 tapb_162 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_162 tapb_162 tapb_163 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_163 tapb_163 tapb_164 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_164 tapb_164 tapb_165 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_165 tapb_165 tapb_166 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_166 tapb_166 tapb_167 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_167 tapb_167 tapb_168 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_168 tapb_168 tapb_169 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_169 tapb_169 tapb_170 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_170 tapb_170 tapb_171 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_171 tapb_171 tapb_172 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_172 tapb_172 tapb_173 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_173 tapb_173 tapb_174 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_174 tapb_174 tapb_175 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_175 tapb_175 tapb_176 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_176 tapb_176 tapb_177 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_177 tapb_177 tapb_178 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_178 tapb_178 tapb_179 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_179 tapb_179 tapb_180 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_180 tapb_180 tapb_181 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_181 tapb_181 tapb_182 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_182 tapb_182 tapb_183 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_183 tapb_183 tapb_184 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_184 tapb_184 tapb_185 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_185 tapb_185 tapb_186 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_186 tapb_186 tapb_187 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_187 tapb_187 tapb_188 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_188 tapb_188 tapb_189 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_189 tapb_189 tapb_190 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_190 tapb_190 tapb_191 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_191 tapb_191 tapb_192 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_192 tapb_192 tapb_193 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_193 tapb_193 tapb_194 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_194 tapb_194 tapb_195 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_195 tapb_195 tapb_196 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_196 tapb_196 tapb_197 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_197 tapb_197 tapb_198 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_198 tapb_198 tapb_199 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_199 tapb_199 tapb_200 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_200 tapb_200 tapb_201 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_201 tapb_201 tapb_202 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_202 tapb_202 tapb_203 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_203 tapb_203 tapb_204 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_204 tapb_204 tapb_205 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_205 tapb_205 tapb_206 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_206 tapb_206 tapb_207 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_207 tapb_207 tapb_208 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_208 tapb_208 tapb_209 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_209 tapb_209 tapb_210 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_210 tapb_210 tapb_211 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_211 tapb_211 tapb_212 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_212 tapb_212 tapb_213 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_213 tapb_213 tapb_214 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_214 tapb_214 tapb_215 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_215 tapb_215 tapb_216 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_216 tapb_216 tapb_217 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_217 tapb_217 tapb_218 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_218 tapb_218 tapb_219 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_219 tapb_219 tapb_220 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_220 tapb_220 tapb_221 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_221 tapb_221 tapb_222 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_222 tapb_222 tapb_223 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_223 tapb_223 tapb_224 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_224 tapb_224 tapb_225 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_225 tapb_225 tapb_226 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_226 tapb_226 tapb_227 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_227 tapb_227 tapb_228 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_228 tapb_228 tapb_229 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_229 tapb_229 tapb_230 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_230 tapb_230 tapb_231 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_231 tapb_231 tapb_232 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_232 tapb_232 tapb_233 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_233 tapb_233 tapb_234 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_234 tapb_234 tapb_235 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_235 tapb_235 tapb_236 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_236 tapb_236 tapb_237 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_237 tapb_237 tapb_238 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_238 tapb_238 tapb_239 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_239 tapb_239 tapb_240 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_240 tapb_240 tapb_241 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_241 tapb_241 tapb_242 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_242 tapb_242 tapb_243 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_243 tapb_243 tapb_244 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_244 tapb_244 tapb_245 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_245 tapb_245 tapb_246 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_246 tapb_246 tapb_247 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_247 tapb_247 tapb_248 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_248 tapb_248 tapb_249 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_249 tapb_249 tapb_250 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_250 tapb_250 tapb_251 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_251 tapb_251 tapb_252 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_252 tapb_252 tapb_253 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_253 tapb_253 tapb_254 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_254 tapb_254 tapb_255 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_255 tapb_255 tapb_256 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_256 tapb_256 tapb_257 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_257 tapb_257 tapb_258 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_258 tapb_258 tapb_259 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_259 tapb_259 tapb_260 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_260 tapb_260 tapb_261 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_261 tapb_261 tapb_262 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_262 tapb_262 tapb_263 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_263 tapb_263 tapb_264 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_264 tapb_264 tapb_265 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_265 tapb_265 tapb_266 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_266 tapb_266 tapb_267 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_267 tapb_267 tapb_268 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_268 tapb_268 tapb_269 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_269 tapb_269 tapb_270 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_270 tapb_270 tapb_271 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_271 tapb_271 tapb_272 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_272 tapb_272 tapb_273 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_273 tapb_273 tapb_274 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_274 tapb_274 tapb_275 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_275 tapb_275 tapb_276 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_276 tapb_276 tapb_277 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_277 tapb_277 tapb_278 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_278 tapb_278 tapb_279 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_279 tapb_279 tapb_280 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_280 tapb_280 tapb_281 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_281 tapb_281 tapb_282 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_282 tapb_282 tapb_283 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_283 tapb_283 tapb_284 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_284 tapb_284 tapb_285 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_285 tapb_285 tapb_286 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_286 tapb_286 tapb_287 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_287 tapb_287 tapb_288 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_288 tapb_288 tapb_289 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_289 tapb_289 tapb_290 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_290 tapb_290 tapb_291 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_291 tapb_291 tapb_292 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_292 tapb_292 tapb_293 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_293 tapb_293 tapb_294 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_294 tapb_294 tapb_295 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_295 tapb_295 tapb_296 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_296 tapb_296 tapb_297 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_297 tapb_297 tapb_298 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_298 tapb_298 tapb_299 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_299 tapb_299 tapb_300 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_300 tapb_300 tapb_301 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_301 tapb_301 tapb_302 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_302 tapb_302 tapb_303 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_303 tapb_303 tapb_304 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_304 tapb_304 tapb_305 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_305 tapb_305 tapb_306 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_306 tapb_306 tapb_307 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_307 tapb_307 tapb_308 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_308 tapb_308 tapb_309 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_309 tapb_309 tapb_310 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_310 tapb_310 tapb_311 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_311 tapb_311 tapb_312 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_312 tapb_312 tapb_313 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_313 tapb_313 tapb_314 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_314 tapb_314 tapb_315 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_315 tapb_315 tapb_316 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_316 tapb_316 tapb_317 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_317 tapb_317 tapb_318 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_318 tapb_318 tapb_319 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_319 tapb_319 tapb_320 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_320 tapb_320 tapb_321 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_321 tapb_321 tapb_322 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_322 tapb_322 tapb_323 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_323 tapb_323 tapb_324 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_324 tapb_324 tapb_325 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_325 tapb_325 tapb_326 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_326 tapb_326 tapb_327 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_327 tapb_327 tapb_328 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_328 tapb_328 tapb_329 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_329 tapb_329 tapb_330 vss sky130_fd_pr__res_high_po_0p69 l=30
xrtapb_330 tapb_330 vss vss sky130_fd_pr__res_high_po_0p69 l=30

* rc, 27 units
xrrc_0 pgate rc_1 vss sky130_fd_pr__res_high_po_0p69 l=30  ; 0.4 V below pgate biases the PMOS cascodes
xrrc_1 rc_1 rc_2 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_2 rc_2 rc_3 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_3 rc_3 rc_4 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_4 rc_4 rc_5 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_5 rc_5 rc_6 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_6 rc_6 rc_7 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_7 rc_7 rc_8 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_8 rc_8 rc_9 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_9 rc_9 rc_10 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_10 rc_10 rc_11 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_11 rc_11 rc_12 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_12 rc_12 rc_13 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_13 rc_13 rc_14 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_14 rc_14 rc_15 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_15 rc_15 rc_16 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_16 rc_16 rc_17 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_17 rc_17 rc_18 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_18 rc_18 rc_19 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_19 rc_19 rc_20 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_20 rc_20 rc_21 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_21 rc_21 rc_22 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_22 rc_22 rc_23 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_23 rc_23 rc_24 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_24 rc_24 rc_25 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_25 rc_25 rc_26 vss sky130_fd_pr__res_high_po_0p69 l=30
xrrc_26 rc_26 pcas vss sky130_fd_pr__res_high_po_0p69 l=30

* strings: end

.ends ostrimref_core
