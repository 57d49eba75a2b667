* two res_high_po units and one MOS, with the cell named in comments too
* sky130_fd_pr__res_high_po_1p41 units only

.subckt poly_units a b vss
xr_0 a mid vss sky130_fd_pr__res_high_po_1p41 l=17  ; sky130_fd_pr__res_high_po_1p41 unit
Xr_1 mid b vss sky130_fd_pr__res_high_po_0p69 l=30
xm b b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends poly_units
