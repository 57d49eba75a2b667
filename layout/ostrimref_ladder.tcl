# ostrimref_ladder: feedback divider and trim ladder, for batch Magic from the project root

# Seed the generators' random cell names, so that every run writes the same GDS.
random seed 1

load ostrimref_ladder -silent
units internal
snap internal
source layout/ostrimref_ladder_placement.tcl

# drawing in microns on the 5 nm grid
proc grid {um} {return [expr {int(round($um * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
}

# metal 1 runs vertically, metal 2 horizontally, both 0.32 um wide
proc vwire {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.19}] \
        [expr {$x + 0.16}] [expr {max($y1, $y2) + 0.19}]
}

proc hwire {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.16}] \
        [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.16}]
}

# 5 V p+ tap with its contact and local interconnect along the whole strip
proc tap_strip {x1 y1 x2 y2} {
    rect mvpsubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect mvpsubdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc label_port {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# pitches and clearances
set pitch 2.0
set track_pitch 0.7
set track_gap 0.6
set strip_space 0.6
set strip_width 0.41
set ring_gap 0.8
set switch_pitch 3.0
set switch_gap 1.0

# resistor unit and trim switch, as the kit's generators draw them
set unit_params {w 1.41 l 17 guard 0}
set switch_params {w 20 l 0.5 nf 1 guard 0 topc 0}
set unit_half_width 0.705
set unit_half_height 10.58
set pad_reach 9.5
set switch_half_width 0.54
set switch_below 10.44
set switch_above 10.13
set diffusion_half 10.0
set strip_half 0.28

set rows [llength $placement]
set columns [string length [lindex $placement 0]]
set order {T F 0 1 2 3 4 5}

# strings present in each row, one track each above and below the row
for {set row 0} {$row < $rows} {incr row} {
    set present {}
    foreach name $order {
        if {[string first $name [lindex $placement $row]] >= 0} {lappend present $name}
    }
    set tracks($row) $present
}

# vertical stack from the VSS end
set ring_bottom 0.0
set switch_y [expr {$ring_bottom + $strip_width + $switch_gap + $switch_below}]
set strip_y(0) [expr {$switch_y + $switch_above + $switch_gap}]
for {set row 0} {$row < $rows} {incr row} {
    set count [llength $tracks($row)]
    set row_bottom [expr {$strip_y($row) + $strip_width + $strip_space \
        + ($count - 1) * $track_pitch + $track_gap}]
    set row_y($row) [expr {$row_bottom + $unit_half_height}]
    set row_top [expr {$row_bottom + 2 * $unit_half_height}]
    set strip_y([expr {$row + 1}]) [expr {$row_top + $track_gap \
        + ($count - 1) * $track_pitch + $strip_space}]
}
set ring_top [expr {$strip_y($rows) + $strip_width}]

proc column_x {column} {
    global pitch
    return [expr {$column * $pitch}]
}

proc track_y {row name side} {
    global tracks row_y unit_half_height track_gap track_pitch
    set index [lsearch $tracks($row) $name]
    if {$side eq "bottom"} {
        return [expr {$row_y($row) - $unit_half_height - $track_gap - $index * $track_pitch}]
    }
    return [expr {$row_y($row) + $unit_half_height + $track_gap + $index * $track_pitch}]
}

# guard ring, with a tap strip between every two rows of the array
set ring_left [expr {[column_x 0] - $unit_half_width - $ring_gap - $strip_width}]
set ring_right [expr {[column_x [expr {$columns - 1}]] + $unit_half_width + $ring_gap + $strip_width}]
tap_strip $ring_left $ring_bottom [expr {$ring_left + $strip_width}] $ring_top
tap_strip [expr {$ring_right - $strip_width}] $ring_bottom $ring_right $ring_top
tap_strip $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $strip_width}]
for {set index 0} {$index <= $rows} {incr index} {
    tap_strip $ring_left $strip_y($index) $ring_right [expr {$strip_y($index) + $strip_width}]
}

# resistor units
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $column]
        box values [grid [expr {$x - $unit_half_width}]] [grid [expr {$row_y($row) - $unit_half_height}]] \
            [grid [expr {$x - $unit_half_width}]] [grid [expr {$row_y($row) - $unit_half_height}]]
        magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 unit_${row}_${column} {*}$unit_params
    }
}

# Dummies are shorted across their pads and tied to the tap strip above, so LVS drops them.
for {set row 0} {$row < $rows} {incr row} {
    set units [lindex $placement $row]
    for {set column 0} {$column < $columns} {incr column} {
        if {[string index $units $column] ne "D"} continue
        set x [column_x $column]
        rect metal1 [expr {$x - 0.655}] [expr {$row_y($row) - 10.55}] \
            [expr {$x + 0.655}] [expr {$row_y($row) + 10.55}]
        set strip [expr {$strip_y([expr {$row + 1}]) + $strip_width / 2}]
        vwire $x [expr {$row_y($row) + $pad_reach}] $strip
        mcon $x $strip
    }
}

# side columns beyond the ring, one for each node that leaves the array
set next_column(left) 0
set next_column(right) 0
proc side_column {node side} {
    global side_of column_of next_column ring_left ring_right ring_gap track_pitch
    if {![info exists column_of($node)]} {
        set index $next_column($side)
        incr next_column($side)
        if {$side eq "left"} {
            set column_of($node) [expr {$ring_left - $ring_gap - $index * $track_pitch}]
        } else {
            set column_of($node) [expr {$ring_right + $ring_gap + $index * $track_pitch}]
        }
        set side_of($node) $side
    }
    return $column_of($node)
}

# joins a pad's track to a node's side column
proc reach {node side y x} {
    global reach_points
    set column [side_column $node $side]
    hwire $y $x $column
    via1 $column $y
    lappend reach_points($node) $y
}

# Each string runs through its rows in turn, serpentine within a row: the pad stubs
# drop to the string's own track above or below the row, and consecutive units join
# on that track. A row's run enters from one side and leaves at the other.
proc opposite {side} {
    if {$side eq "left"} {return right}
    return left
}

set nets {T {vref fb} F {fb tap0} 0 {tap0 tap1} 1 {tap1 tap2} 2 {tap2 tap3}
          3 {tap3 tap4} 4 {tap4 tap5} 5 {tap5 vss}}
set side left
foreach name $order {
    set runs {}
    for {set row 0} {$row < $rows} {incr row} {
        if {[lsearch $tracks($row) $name] >= 0} {lappend runs $row}
    }
    set node [lindex [dict get $nets $name] 0]
    for {set run 0} {$run < [llength $runs]} {incr run} {
        set row [lindex $runs $run]
        set units [lindex $placement $row]
        set found {}
        for {set column 0} {$column < $columns} {incr column} {
            if {[string index $units $column] eq $name} {lappend found $column}
        }
        if {$side eq "right"} {set found [lreverse $found]}

        set count [llength $found]
        for {set index 0} {$index < $count} {incr index} {
            set x [column_x [lindex $found $index]]
            foreach pad {bottom top} sign {-1 1} {
                set y [track_y $row $name $pad]
                vwire $x [expr {$row_y($row) + $sign * $pad_reach}] $y
                via1 $x $y
            }
            set exit [expr {$index % 2 ? "bottom" : "top"}]
            if {$index + 1 < $count} {
                hwire [track_y $row $name $exit] $x [column_x [lindex $found [expr {$index + 1}]]]
            }
        }

        set first [column_x [lindex $found 0]]
        set last [column_x [lindex $found end]]
        reach $node $side [track_y $row $name bottom] $first
        set side [opposite $side]
        if {$run + 1 < [llength $runs]} {
            set node ${name}_link$run
        } else {
            set node [lindex [dict get $nets $name] 1]
        }
        if {$node eq "vss"} {
            set vss_exit [list $side [track_y $row $name $exit] $last]
        } else {
            reach $node $side [track_y $row $name $exit] $last
        }
    }
}

# trim switches in a row under the array, segment i across tap i and tap i+1
set switch_centre [column_x [expr {($columns - 1) / 2.0}]]
for {set bit 0} {$bit < 6} {incr bit} {
    set x [expr {$switch_centre + ($bit - 2.5) * $switch_pitch}]
    set switch_x($bit) $x
    box values [grid [expr {$x - $switch_half_width}]] [grid [expr {$switch_y - $switch_below}]] \
        [grid [expr {$x - $switch_half_width}]] [grid [expr {$switch_y - $switch_below}]]
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 switch_$bit {*}$switch_params

    # gate from its bottom contact down across the ring to the pin
    rect metal1 [expr {$x - 0.23}] [expr {$switch_y - 10.39}] [expr {$x + 0.23}] [expr {$ring_bottom - 1.5}]
    label_port trim$bit metal1 $x [expr {$ring_bottom - 1.3}]
}

# metal 1 fill over each shared drain and source
set switch_low [expr {$switch_y - $diffusion_half}]
set switch_high [expr {$switch_y + $diffusion_half}]
for {set tap 0} {$tap <= 6} {incr tap} {
    if {$tap == 0} {
        set fill_left [expr {$switch_x(0) - 1.2}]
    } else {
        set fill_left [expr {$switch_x([expr {$tap - 1}]) + $strip_half}]
    }
    if {$tap == 6} {
        set fill_right [expr {$switch_x(5) + 1.2}]
    } else {
        set fill_right [expr {$switch_x($tap) - $strip_half}]
    }
    rect metal1 $fill_left $switch_low $fill_right $switch_high
    set fill_x($tap) [expr {($fill_left + $fill_right) / 2}]
}

# taps down to the switches, one metal 2 bus each
for {set tap 0} {$tap < 6} {incr tap} {
    set y [expr {$switch_y - 5.0 + $tap * 1.2}]
    set column $column_of(tap$tap)
    hwire $y $column $fill_x($tap)
    via1 $column $y
    via1 $fill_x($tap) $y
    lappend reach_points(tap$tap) $y
}

# the side columns
foreach node [array names reach_points] {
    set points $reach_points($node)
    vwire $column_of($node) [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
}

# segment 5's end and the last switch's source to the taps
lassign $vss_exit side y x
if {$side eq "left"} {
    set ring_x [expr {$ring_left + $strip_width / 2}]
} else {
    set ring_x [expr {$ring_right - $strip_width / 2}]
}
hwire $y $x $ring_x
via1 $ring_x $y
vwire $ring_x $y [expr {$y - 0.6}]
mcon $ring_x [expr {$y - 0.6}]
set strip [expr {$strip_y(0) + $strip_width / 2}]
vwire $fill_x(6) $switch_high $strip
mcon $fill_x(6) $strip

set corner_x [expr {$ring_left + 2.0}]
set corner_y [expr {$ring_bottom + $strip_width / 2}]
rect metal1 [expr {$corner_x - 0.5}] [expr {$corner_y - 0.2}] [expr {$corner_x + 0.5}] [expr {$corner_y + 0.2}]
mcon $corner_x $corner_y
label_port vss metal1 $corner_x $corner_y

# ports of the divider, on the tracks beside their columns
foreach node {vref fb} {
    set x $column_of($node)
    set x [expr {$side_of($node) eq "left" ? $x + 0.5 : $x - 0.5}]
    label_port $node metal2 $x [lindex $reach_points($node) 0]
}

# One thick-oxide marker covers the whole cell, so its edge crosses no device.
select top cell
lassign [box values] left bottom right top
set margin [grid 1.0]
property MASKHINTS_HVI "[expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]"

file mkdir build/layout
gds write build/layout/ostrimref_ladder.gds
quit -noprompt
