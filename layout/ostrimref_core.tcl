# ostrimref_core: reference core, for batch Magic from the project root

# Magic exits cleanly even when this script fails, so make checks for the GDS.
file delete -force build/layout/ostrimref_core.gds
load ostrimref_core -silent
units internal
snap internal

# drawing in microns on the 5 nm grid
proc grid {um} {return [expr {int(round($um * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# wires end at via centres
proc hwire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
}

# outer corner of a bend
proc corner {layer x y {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# 5 V tap strip
proc tap {type x1 y1 x2 y2} {
    set contact [dict get {mvpsubdiff mvpsubdiffcont mvnsubdiff mvnsubdiffcont} $type]
    rect $type $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect $contact [expr {min($x1, $x2) + 0.12}] [expr {min($y1, $y2) + 0.12}] \
        [expr {max($x1, $x2) - 0.12}] [expr {max($y1, $y2) - 0.12}]
}

proc ring {type left bottom right top} {
    set width 0.41
    tap $type $left $bottom $right [expr {$bottom + $width}]
    tap $type $left [expr {$top - $width}] $right $top
    tap $type $left $bottom [expr {$left + $width}] $top
    tap $type [expr {$right - $width}] $bottom $right $top
}

proc label_port {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Inner nets carry the schematic's names, so benches can probe them in the extracted netlist.
proc label_net {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
}

# kit devices, placed by centre
set devices {
    n16 {nfet_g5v0d10v5 {w 16 l 8 nf 1 guard 0}}
    n64 {nfet_g5v0d10v5 {w 16 l 1 nf 4 guard 0}}
    n4 {nfet_g5v0d10v5 {w 4 l 8 nf 1 guard 0}}
    n1 {nfet_g5v0d10v5 {w 1 l 8 nf 1 guard 0}}
    p8 {pfet_g5v0d10v5 {w 8 l 10 nf 1 guard 0}}
    p16 {pfet_g5v0d10v5 {w 16 l 8 nf 1 guard 0}}
    p1 {pfet_g5v0d10v5 {w 1 l 10 nf 1 guard 0}}
    r30 {res_high_po_0p69 {l 30 guard 0}}
}

proc place {kind name x y} {
    global devices
    lassign [dict get $devices $kind] device params
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    lassign [box values] left bottom right top
    move to [expr {[grid $x] - ($right - $left) / 2}] [expr {[grid $y] - ($top - $bottom) / 2}]
    select clear
}

# The offsets below are where the kit's generators put the terminals, in um
# from the device centre: diffusion strips at x = +-4.145 (L = 8) and +-5.145
# (L = 10), and for n64 at 0, +-1.29 and +-2.58; gate contact bars at y = +-8.275
# (n16), +-8.32 (p16), +-4.32 (p8), +-2.275 (n4), +-0.775 (n1) and +-0.82 (p1).

# dummy MOS gate tie
proc tie_gate {x y strip bar} {
    foreach sign {1 -1} {
        rect metal1 [expr {$x - $strip - 0.115}] [expr {$y + $sign * ($bar - 0.5)}] \
            [expr {$x + $strip + 0.115}] [expr {$y + $sign * ($bar + 0.115)}]
    }
}


# placement tables: a letter per unit, D dummy, . empty
# tap divider from the core down: T top part, B bottom part
set tap_rows {
    DBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBD
    DBBTBBBBBTBBBBTBBBBBTBBBBBTBBBBTBBBBBTBBBBTBBBBBTBBBBTBBBBBTBBBBTBBBBBTBBBBBTBBBBTBBBBBTBBBBTBBBBBTBBD
    DBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBD
    DBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBBBBTBBD
}

# bias row: C rc, then R1 (1) and R interdigitated
set bias_rows {
    DCCCCCCCCCCCCCCCCCCCCCCCCCCCD..D111RR111111RR111111RR111111RR111D
}

# peaking pair, M2 in the centre
set nmos_rows {
    D333323333D
    D333323333D
}

# PMOS mirror over its cascodes
set mirror_row D01410D
set cascode_row D01410D

# resistor rows: one track per string above and below each row
set unit_pitch 1.2
set unit_half 17.08
set pad_reach 16.0
set track_gap 0.55
set track_pitch 0.7
set strip_width 0.41

proc band_half {strings} {
    global unit_half track_gap track_pitch
    return [expr {$unit_half + $track_gap + ([llength $strings] - 1) * $track_pitch + 0.16 + 0.45}]
}

proc track_y {y strings letter side} {
    global unit_half track_gap track_pitch
    set offset [expr {$unit_half + $track_gap + [lsearch $strings $letter] * $track_pitch}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

proc other {side} {
    return [dict get {top bottom bottom top left right right left} $side]
}

proc resistor_units {block rows x0 ys strings} {
    global unit_pitch unit_half pad_reach strip_width
    set strip_offset [expr {[band_half $strings] + $strip_width / 2}]
    foreach units $rows y $ys row [lsearch -all $rows *] {
        for {set column 0} {$column < [string length $units]} {incr column} {
            set letter [string index $units $column]
            if {$letter eq "."} continue
            set x [expr {$x0 + $column * $unit_pitch}]
            place r30 ${block}_${row}_$column $x $y

            # Dummies are shorted across their pads and tied to the strip above, so LVS drops them.
            if {$letter eq "D"} {
                rect metal1 [expr {$x - 0.295}] [expr {$y - 17.05}] [expr {$x + 0.295}] [expr {$y + 17.05}]
                vwire metal1 $x [expr {$y + $pad_reach}] [expr {$y + $strip_offset}]
                mcon $x [expr {$y + $strip_offset}]
            }
        }
    }
}

# One string's serpentine along a row, entered at its left or right end.
# Neighbouring units join on a metal 1 bridge between their pads, others on the
# string's track. Returns the entry and exit pads' x and track y.
proc run {units x0 y strings letter from entry} {
    global unit_pitch pad_reach
    set xs {}
    for {set column 0} {$column < [string length $units]} {incr column} {
        if {[string index $units $column] eq $letter} {lappend xs [expr {$x0 + $column * $unit_pitch}]}
    }
    if {$from eq "right"} {set xs [lreverse $xs]}

    set side $entry
    pad_to_track [lindex $xs 0] $y $strings $letter $side
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set left [lindex $xs [expr {$index - 1}]]
        set right [lindex $xs $index]
        set side [other $side]
        set sign [expr {$side eq "top" ? 1 : -1}]
        if {abs($right - $left) < 1.5 * $unit_pitch} {
            rect metal1 $left [expr {$y + $sign * ($pad_reach - 0.5)}] $right [expr {$y + $sign * ($pad_reach + 0.5)}]
        } else {
            set track [pad_to_track $left $y $strings $letter $side]
            pad_to_track $right $y $strings $letter $side
            hwire metal2 $track $left $right
        }
    }
    set exit [other $side]
    pad_to_track [lindex $xs end] $y $strings $letter $exit
    return [list [lindex $xs 0] [track_y $y $strings $letter $entry] \
        [lindex $xs end] [track_y $y $strings $letter $exit]]
}

proc pad_to_track {x y strings letter side} {
    global pad_reach
    set sign [expr {$side eq "top" ? 1 : -1}]
    set track [track_y $y $strings $letter $side]
    vwire metal1 $x [expr {$y + $sign * $pad_reach}] $track 0.3
    via1 $x $track
    return $track
}

# pad track out to x
proc reach {x_pad y x via} {
    hwire metal2 $y $x_pad $x
    $via $x $y
}

# floor plan, bottom up
set tap_x0 6.0
set tap_strings {T B}
set tap_half [band_half $tap_strings]
set tap_band [expr {2 * $tap_half + $strip_width}]
set tap_ys {}
for {set row 0} {$row < [llength $tap_rows]} {incr row} {
    lappend tap_ys [expr {$strip_width + $tap_half + ([llength $tap_rows] - 1 - $row) * $tap_band}]
}
set tap_top [expr {[llength $tap_rows] * $tap_band + $strip_width}]
set tap_left [expr {$tap_x0 - 2.9}]
set tap_right [expr {$tap_x0 + ([string length [lindex $tap_rows 0]] - 1) * $unit_pitch + 4.1}]

set nmos_x0 20.0
set nmos_pitch 9.2
set stack_x [expr {$nmos_x0 - 10.5}]
set m3d_lane [expr {$nmos_x0 - 5.25}]
set row0_y [expr {$tap_top + 1.2 + 8.44}]
set row1_y [expr {$row0_y + 20.5}]
set nmos_top [expr {$row1_y + 8.44 + 1.2 + $strip_width}]
set b_bus [expr {$row0_y + 9.4}]
set a_bus [expr {$row0_y + 11.0}]

set bias_x0 16.0
set bias_strings {C 1 R}
set bias_y [expr {$nmos_top + [band_half $bias_strings]}]
set bias_top [expr {$bias_y + [band_half $bias_strings] + $strip_width}]

set pmos_x0 20.0
set pmos_pitch 11.6
set well_bottom [expr {$bias_top + 0.95}]
set cascode_y [expr {$well_bottom + 0.5 + $strip_width + 1.2 + 8.0}]
set mirror_y [expr {$cascode_y + 15.0}]
set jog_y [expr {$cascode_y + 9.8}]
set well_top [expr {$mirror_y + 4.5 + 1.2 + $strip_width + 0.5}]
set helper_x [expr {$pmos_x0 - $pmos_pitch}]
set helper_y [expr {$mirror_y + 3.5}]

# metal 3 lanes
set vcore_lane [expr {$tap_right - 0.8}]
set b_lane [expr {$nmos_x0 + 10 * $nmos_pitch + 5.0}]
set a_lane [expr {$bias_x0 + 29.5 * $unit_pitch}]
set pgate_lane [expr {$pmos_x0 + 3 * $pmos_pitch}]
set pcas_lane [expr {$stack_x + 4.145}]
set hi2_lane $stack_x

# tap divider
resistor_units tap $tap_rows $tap_x0 $tap_ys $tap_strings
ring mvpsubdiff $tap_left 0 [expr {$tap_right + $strip_width}] $tap_top
for {set row 1} {$row < [llength $tap_rows]} {incr row} {
    set y [expr {$row * $tap_band}]
    tap mvpsubdiff $tap_left $y [expr {$tap_right + $strip_width}] [expr {$y + $strip_width}]
}

# T from vcore down to vtap, B from vtap up to vss, turning in side columns
set side_columns [dict create \
    T,left [expr {$tap_x0 - 0.9}] B,left [expr {$tap_x0 - 1.7}] \
    T,right [expr {$tap_right - 3.2}] B,right [expr {$tap_right - 2.4}]]
set vtap_column [expr {$tap_right - 1.6}]
foreach letter {T B} rows_in_turn [list [lsearch -all $tap_rows *] [lreverse [lsearch -all $tap_rows *]]] {
    set from right
    set previous {}
    foreach row $rows_in_turn {
        set ends [run [lindex $tap_rows $row] $tap_x0 [lindex $tap_ys $row] $tap_strings $letter $from top]
        if {$previous ne {}} {
            set column [dict get $side_columns $letter,$from]
            reach [lindex $previous 2] [lindex $previous 3] $column via1
            reach [lindex $ends 0] [lindex $ends 1] $column via1
            vwire metal1 $column [lindex $previous 3] [lindex $ends 1]
        } else {
            set first $ends
        }
        set previous $ends
        set from [other $from]
    }
    set runs($letter) [list $first $previous]
}
lassign [lindex $runs(T) 0] x y
reach $x $y $vcore_lane via2
lassign [lindex $runs(T) 1] - - x y
reach $x $y $vtap_column via1
set vtap_low $y
lassign [lindex $runs(B) 0] x y
reach $x $y $vtap_column via1
vwire metal1 $vtap_column $vtap_low $y
label_port vtap metal1 $vtap_column [expr {($vtap_low + $y) / 2}]
lassign [lindex $runs(B) 1] - - x y
set vss_x [expr {$tap_right + $strip_width / 2}]
reach $x $y $vss_x via1
mcon $vss_x $y

# NMOS block: sources left, drains right
set nmos_left [expr {$stack_x - 4.29 - 1.2 - $strip_width}]
set nmos_right [expr {$nmos_x0 + 10 * $nmos_pitch + 4.29 + 3.2 + $strip_width}]
ring mvpsubdiff $nmos_left [expr {$tap_top - $strip_width}] $nmos_right $nmos_top
set ring_vss [expr {$nmos_right - $strip_width / 2}]

foreach units $nmos_rows y [list $row0_y $row1_y] toward {1 -1} {
    set vss_y [expr {$y - 3.0 * $toward}]
    set m3d_y [expr {$y + 1.0 * $toward}]
    for {set column 0} {$column < [string length $units]} {incr column} {
        set letter [string index $units $column]
        set x [expr {$nmos_x0 + $column * $nmos_pitch}]
        place n16 nmos_[expr {$toward > 0 ? 0 : 1}]_$column $x $y
        via1 [expr {$x - 4.145}] $vss_y
        switch $letter {
            D {
                via1 [expr {$x + 4.145}] $vss_y
                tie_gate $x $y 4.145 8.275
            }
            3 {via1 [expr {$x + 4.145}] $m3d_y}
            2 {
                set riser [expr {$y + 5.0 * $toward}]
                via1 [expr {$x + 4.145}] $riser
                vwire metal2 [expr {$x + 4.145}] $riser $b_bus
            }
        }
    }
    hwire metal2 $vss_y [expr {$nmos_x0 - 4.145}] $ring_vss 0.5
    via1 $ring_vss $vss_y
    mcon $ring_vss $vss_y
}
set last_m3 [expr {$nmos_x0 + 9 * $nmos_pitch + 4.145}]
hwire metal2 [expr {$row0_y + 1.0}] [expr {$stack_x - 2.58}] $last_m3
hwire metal2 [expr {$row1_y - 1.0}] $m3d_lane $last_m3
via1 $m3d_lane [expr {$row0_y + 1.0}]
via1 $m3d_lane [expr {$row1_y - 1.0}]
vwire metal1 $m3d_lane [expr {$row0_y + 1.0}] [expr {$row1_y - 1.0}]

# p+ strip in the channel, for latch-up
tap mvpsubdiff $nmos_left [expr {$row0_y + 10.0}] $nmos_right [expr {$row0_y + 10.0 + $strip_width}]

# gate straps across the channel: M3 columns on the b bus, M2 on the a bus
set units [lindex $nmos_rows 0]
for {set column 0} {$column < [string length $units]} {incr column} {
    set letter [string index $units $column]
    if {$letter eq "D"} continue
    set x [expr {$nmos_x0 + $column * $nmos_pitch}]
    vwire metal1 $x [expr {$row0_y + 8.16}] [expr {$row1_y - 8.16}] 0.6
    if {$letter eq "3"} {via1 $x $b_bus} else {via1 $x $a_bus; set m2_x $x}
}
hwire metal2 $b_bus [expr {$nmos_x0 + $nmos_pitch}] $b_lane 0.4
via2 $b_lane $b_bus
hwire metal2 $a_bus [expr {$stack_x + 1.0}] $m2_x 0.4
via2 $a_lane $a_bus

# M3 cascode stack, off the centroid
place n64 m3c $stack_x $row0_y
place n4 m3k $stack_x [expr {$row0_y + 16.0}]
place n1 mh1 $stack_x [expr {$row0_y + 22.0}]
place n1 mh2 $stack_x [expr {$row0_y + 25.5}]

# M3c fingers and gate
foreach offset {-2.58 0 2.58} {via1 [expr {$stack_x + $offset}] [expr {$row0_y + 1.0}]}
foreach offset {-1.29 1.29} {via1 [expr {$stack_x + $offset}] [expr {$row0_y + 5.0}]}
rect metal1 [expr {$stack_x - 2.415}] [expr {$row0_y + 8.16}] [expr {$stack_x + 2.415}] [expr {$row0_y + 8.39}]
vwire metal1 [expr {$stack_x + 1.0}] [expr {$row0_y + 8.16}] $a_bus
via1 [expr {$stack_x + 1.0}] $a_bus

# m3e up to M3k's source
set m3e_jog [expr {$row0_y + 12.8}]
hwire metal2 [expr {$row0_y + 5.0}] [expr {$stack_x - 1.29}] [expr {$stack_x + 1.29}]
vwire metal2 [expr {$stack_x - 1.29}] [expr {$row0_y + 5.0}] $m3e_jog
hwire metal2 $m3e_jog [expr {$stack_x - 4.145}] [expr {$stack_x - 1.29}]
vwire metal2 [expr {$stack_x - 4.145}] $m3e_jog [expr {$row0_y + 16.0}]
via1 [expr {$stack_x - 4.145}] [expr {$row0_y + 16.0}]

# M3k drain and the hi2 gates
via12 $pcas_lane [expr {$row0_y + 16.0}]
vwire metal1 $stack_x [expr {$row0_y + 18.275}] [expr {$row0_y + 21.225}] 0.5
set hi2_y [expr {$row0_y + 19.75}]
via12 $hi2_lane $hi2_y
foreach y [list [expr {$row0_y + 22.0}] [expr {$row0_y + 25.5}]] {
    rect metal1 [expr {$stack_x + 3.9}] [expr {$y + 0.1}] [expr {$stack_x + 4.26}] [expr {$y + 0.89}]
}

# hi1, and Mh2 source to the ring
set hi1_jog [expr {$row0_y + 23.75}]
via1 [expr {$stack_x - 4.145}] [expr {$row0_y + 22.0}]
via1 [expr {$stack_x + 4.145}] [expr {$row0_y + 25.5}]
vwire metal2 [expr {$stack_x - 4.145}] [expr {$row0_y + 22.0}] $hi1_jog
hwire metal2 $hi1_jog [expr {$stack_x - 4.145}] [expr {$stack_x + 4.145}]
vwire metal2 [expr {$stack_x + 4.145}] $hi1_jog [expr {$row0_y + 25.5}]
set ring_left [expr {$nmos_left + $strip_width / 2}]
hwire metal1 [expr {$row0_y + 25.5}] $ring_left [expr {$stack_x - 4.145}] 0.3
mcon $ring_left [expr {$row0_y + 25.5}]

# bias row
resistor_units bias $bias_rows $bias_x0 [list $bias_y] $bias_strings
ring mvpsubdiff $nmos_left [expr {$nmos_top - $strip_width}] $nmos_right $bias_top
set units [lindex $bias_rows 0]
lassign [run $units $bias_x0 $bias_y $bias_strings C right top] pgate_x pgate_y pcas_x pcas_y
lassign [run $units $bias_x0 $bias_y $bias_strings 1 right bottom] vcore_x vcore_y a_x a_y
lassign [run $units $bias_x0 $bias_y $bias_strings R left bottom] a2_x a2_y b_x b_y
reach $pgate_x $pgate_y $pgate_lane via2
reach $pcas_x $pcas_y $pcas_lane via2
reach $vcore_x $vcore_y $vcore_lane via2
reach $b_x $b_y $b_lane via2
reach $a_x $a_y $a_lane via12
reach $a2_x $a2_y $a_lane via1
vwire metal1 $a_lane $a_y $a2_y

# PMOS block in one n-well
set well_left 1.0
set well_right [expr {$pmos_x0 + 6 * $pmos_pitch + 5.29 + 1.2 + $strip_width + 0.5}]
rect nwell $well_left $well_bottom $well_right $well_top
ring mvnsubdiff [expr {$well_left + 0.5}] [expr {$well_bottom + 0.5}] \
    [expr {$well_right - 0.5}] [expr {$well_top - 0.5}]
set vdd_left [expr {$well_left + 0.5 + $strip_width / 2}]
set vdd_right [expr {$well_right - 0.5 - $strip_width / 2}]

set cascode_bus {0 -2.0 1 -4.0 4 -6.0}
for {set column 0} {$column < [string length $mirror_row]} {incr column} {
    set x [expr {$pmos_x0 + $column * $pmos_pitch}]
    set mirror [string index $mirror_row $column]
    set cascode [string index $cascode_row $column]
    place p8 mirror_$column $x $mirror_y
    place p16 cascode_$column $x $cascode_y

    via1 [expr {$x - 5.145}] [expr {$mirror_y + 2.0}]
    if {$mirror eq "D"} {
        via1 [expr {$x + 5.145}] [expr {$mirror_y + 2.0}]
        tie_gate $x $mirror_y 5.145 4.32
    } else {
        via1 [expr {$x + 5.145}] [expr {$mirror_y - 2.5}]
        vwire metal2 [expr {$x + 5.145}] [expr {$mirror_y - 2.5}] $jog_y
        hwire metal2 $jog_y [expr {$x + 4.145}] [expr {$x + 5.145}]
        vwire metal2 [expr {$x + 4.145}] $jog_y [expr {$cascode_y + 6.0}]
        via1 [expr {$x + 4.145}] [expr {$cascode_y + 6.0}]
    }
    if {$cascode eq "D"} {
        via1 [expr {$x - 4.145}] [expr {$cascode_y + 3.0}]
        via1 [expr {$x + 4.145}] [expr {$cascode_y + 3.0}]
        tie_gate $x $cascode_y 4.145 8.32
    } else {
        via1 [expr {$x - 4.145}] [expr {$cascode_y + [dict get $cascode_bus $cascode]}]
    }
}

# n+ strip between the rows, for latch-up
set strip_y [expr {$cascode_y + 9.3}]
tap mvnsubdiff [expr {$well_left + 0.5}] $strip_y [expr {$well_right - 0.5}] [expr {$strip_y + $strip_width}]

# x0 and x1 are one node each in the schematic, so their columns are linked on metal 3.
foreach node {0 1} y [list $jog_y [expr {$cascode_y + 7.0}]] {
    set xs {}
    for {set column 0} {$column < [string length $mirror_row]} {incr column} {
        if {[string index $mirror_row $column] ne $node} continue
        set x [expr {$pmos_x0 + $column * $pmos_pitch + ($node eq "0" ? 4.645 : 4.145)}]
        via2 $x $y
        lappend xs $x
    }
    hwire metal3 $y [lindex $xs 0] [lindex $xs end] 0.4
}

# vdd buses, tied to the ring
foreach y [list [expr {$mirror_y + 2.0}] [expr {$cascode_y + 3.0}]] {
    hwire metal2 $y $vdd_left $vdd_right 0.5
    foreach x [list $vdd_left $vdd_right] {
        via1 $x $y
        mcon $x $y
    }
}

# pgate and pcas gate lines
set first_x [expr {$pmos_x0 + $pmos_pitch}]
set last_x [expr {$pmos_x0 + 5 * $pmos_pitch}]
rect metal1 [expr {$first_x - 4.98}] [expr {$mirror_y + 4.205}] [expr {$last_x + 4.98}] [expr {$mirror_y + 4.435}]
rect metal1 [expr {$first_x - 3.98}] [expr {$cascode_y - 8.435}] [expr {$last_x + 3.98}] [expr {$cascode_y - 8.205}]

# cascode drains: pgate, vcore and ibias
set pgate_bus [expr {$cascode_y - 2.0}]
set vcore_bus [expr {$cascode_y - 4.0}]
set ibias_bus [expr {$cascode_y - 6.0}]
set ibias_end [expr {$well_right + 1.0}]
set pgate_riser [expr {$first_x - 4.6}]
hwire metal2 $pgate_bus $pgate_riser [expr {$last_x - 4.145}]
hwire metal2 $vcore_bus [expr {$first_x + $pmos_pitch - 4.145}] $vcore_lane
hwire metal2 $ibias_bus [expr {$first_x + 2 * $pmos_pitch - 4.145}] $ibias_end
via2 $vcore_lane $vcore_bus

# Mh beside the mirror row
place p1 mh $helper_x $helper_y
via1 [expr {$helper_x - 5.145}] $helper_y
vwire metal2 [expr {$helper_x - 5.145}] $helper_y [expr {$mirror_y + 2.0}]
via12 [expr {$helper_x + 5.145}] $helper_y
set line_y [expr {$mirror_y + 4.32}]
via1 $helper_x $line_y
via12 $pgate_riser $line_y
hwire metal2 $line_y $helper_x $pgate_riser

# metal 3 lanes between the blocks
set tap_entry [lindex $runs(T) 0 1]
vwire metal3 $vcore_lane $tap_entry $vcore_bus 0.4
vwire metal3 $b_lane $b_bus $b_y 0.4
vwire metal3 $a_lane $a_bus $a_y 0.4
via2 $pgate_lane $pgate_bus
vwire metal3 $pgate_lane $pgate_y $pgate_bus 0.4
via2 $pgate_riser $pgate_bus
vwire metal3 $pgate_riser $pgate_bus $line_y 0.4
set pcas_line [expr {$cascode_y - 8.32}]
via12 $first_x $pcas_line
vwire metal3 $pcas_lane [expr {$row0_y + 16.0}] $pcas_line 0.4
hwire metal3 $pcas_line $pcas_lane $first_x 0.4
corner metal3 $pcas_lane $pcas_line
vwire metal3 $hi2_lane $hi2_y $helper_y 0.4
hwire metal3 $helper_y $hi2_lane [expr {$helper_x + 5.145}] 0.4
corner metal3 $hi2_lane $helper_y

# ports
label_port vdd metal2 [expr {$vdd_right - 1.0}] [expr {$mirror_y + 2.0}]
label_port vss metal1 [expr {$ring_left + 0.8}] [expr {$row0_y + 25.5}]
label_port vcore metal3 $vcore_lane [expr {($vcore_y + $vcore_bus) / 2}]
label_port pgate metal3 $pgate_lane [expr {($pgate_y + $pgate_bus) / 2}]
label_port ibias metal2 [expr {$ibias_end - 0.3}] $ibias_bus
label_port a metal3 $a_lane [expr {$a_bus + 4.0}]
label_port b metal3 $b_lane [expr {$b_bus + 4.0}]

set middle [expr {($row0_y + $row1_y) / 2}]
label_net m3d metal1 $m3d_lane $middle
label_net m3e metal2 [expr {$stack_x - 1.29}] [expr {$row0_y + 8.0}]
label_net pcas metal3 $pcas_lane [expr {$bias_y - 10.0}]
label_net hi2 metal3 $hi2_lane [expr {$bias_y - 10.0}]
label_net hi1 metal2 $stack_x $hi1_jog
label_net x0 metal3 [expr {$pmos_x0 + 3 * $pmos_pitch}] $jog_y
label_net x1 metal3 [expr {$pmos_x0 + 3 * $pmos_pitch}] [expr {$cascode_y + 7.0}]
label_net x4 metal2 [expr {$pmos_x0 + 3 * $pmos_pitch + 4.145}] [expr {$cascode_y + 7.5}]

file mkdir build/layout
gds write build/layout/ostrimref_core.gds
quit -noprompt
