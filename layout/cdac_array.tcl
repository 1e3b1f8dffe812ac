# ----------------------------------------------------------------------------
# cdac_array.tcl
# Common-centroid MIM array of both C-DAC sides
# ----------------------------------------------------------------------------
#
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cdac_array.tcl
#
# Units are um, origin at the centre of the 10 x 10 unit grid. Layer names
# are Magic's: m5 carries the MIM bottom plates, m6 (TopMetal1) the top
# plates, their buses and the VSSA lines between TOP and VL, m7 (TopMetal2)
# the risers, m4 the VSSA shield, and m3 and m2 the bottom-plate lines
# under it.

drc off
snap internal

# ---- Sizes -----------------------------------------------------------------

set unit_side   6.7                       ;# Cu, 68 fF
set bridge_side 7.27                      ;# Ca, re-centred after extraction together with the schematic
set trim_sides  {2.525 3.59 5.105 7.24}   ;# Ct x 1 2 4 8, Ct = Ca/8

# The unit's MIM contact covers a 2 um middle strip only (ccov), which keeps
# the thick TopMetal1 of neighbouring columns 7.6 um apart.
set unit_cover 31.75

set pitch_x      9.6    ;# 7.9 um plate and a gap that holds a VSSA line 0.6 um clear of the MIM
set pitch_y      8.9    ;# 7.9 um plate and 1.0 um gap
set wide_gap     2.0    ;# more where a TOP column meets a VL column, so TOP stays 5 um from the line
set plate_half   3.95   ;# Metal5 bottom plate of the unit
set strip_half   1.0    ;# TopMetal1 strip over a column
set line_half    0.82   ;# VSSA TopMetal1 line between TOP and VL
set line_offset  4.82   ;# its centre from the VL column's centre
set track_offsets {-2.4 -0.8 0.8 2.4}   ;# Metal3 bottom-plate lines under a column

# ---- Placement table -------------------------------------------------------

# Core rows from row 7 (top) to row 0. An entry is side and bit (p8 is bit 8
# of the P side, pd the P dummy of the LSB segment); d is a dummy unit with
# both plates on VSSA. Each column carries one top-plate net, so its
# TopMetal1 strip joins the units directly. The two columns of a net are
# mirrored about the centre line and every bit of a side is point-symmetric
# about the centre, so a linear gradient moves every bit of both sides
# alike; the single units sit in the middle rows.
set columns {VLP VLN TOPN TOPP TOPP TOPN VLN VLP}
set placement {
    p4 n4 n8 p8 p8 n8 n4 p4
    p3 n3 n7 p7 p7 n7 n3 p3
    p4 n4 n8 p8 p8 n8 n4 p4
    p1 nd d  p5 p6 n6 n2 p2
    p2 n2 n6 p6 d  n5 n1 pd
    p4 n4 n8 p8 p8 n8 n4 p4
    p3 n3 n7 p7 p7 n7 n3 p3
    p4 n4 n8 p8 p8 n8 n4 p4
}

# Metal3 line under the column for each bit
array set track_slot {8 0 7 1 6 2 5 3 4 0 3 1 2 2 1 3 d 3}

# P nets leave the grid at the top, N nets at the bottom, mirrored: first
# the TOP bus with Ca beyond it, then a VSSA line, the VL bus and the trim
# bank. Wiring between TOP and VL adds to Ca fifteen times over in the
# balance and does not track the MIM over corners, so VSSA lines part them
# here and wherever a TOP column meets a VL column in the grid.
set top_bus   46.0      ;# TopMetal1 TOP bus
set bridge_edge 48.5    ;# Metal5 of Ca, nearest edge
set side_line 59.02     ;# VSSA line between Ca and the VL bus
set vl_bus    63.0      ;# TopMetal1 VL bus
set trim_edge 65.5      ;# Metal5 of the trim bank, nearest edge
set cell_edge 75.5
set bus_half  1.0

# ---- Helpers ---------------------------------------------------------------

proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

# Whether core columns k - 1 and k are one TOP and one VL column
proc top_meets_vl {k} {
    set left [string range [lindex $::columns [expr {$k - 1}]] 0 1]
    set right [string range [lindex $::columns $k] 0 1]
    return [expr {$left ne $right}]
}

# Column centres of the grid, the wide gaps kept mirrored about the middle
set column_x {}
set x 0.0
for {set i 0} {$i < 10} {incr i} {
    if {$i > 0} {
        set x [expr {$x + $pitch_x}]
        if {$i >= 2 && $i <= 8 && [top_meets_vl [expr {$i - 1}]]} {
            set x [expr {$x + $wide_gap}]
        }
    }
    lappend column_x $x
}
set column_x [lmap x $column_x {expr {$x - [lindex $column_x end] / 2.0}}]

proc grid_x {i} { return [lindex $::column_x $i] }
proc grid_y {j} { return [expr {($j - 4.5) * $::pitch_y}] }

# Entry of grid cell (i, j): a unit of the table, or "ring"
proc entry {i j} {
    if {$i == 0 || $i == 9 || $j == 0 || $j == 9} {
        return ring
    }
    return [lindex $::placement [expr {(8 - $j) * 8 + $i - 1}]]
}

# Side of a column, +1 for P (top) and -1 for N (bottom)
proc column_side {i} {
    return [expr {[string index [lindex $::columns [expr {$i - 1}]] end] eq "P" ? 1 : -1}]
}

# Instance of a generated cell, its lower left corner at (x, y)
proc place {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    select clear
}

# Width of a generated cell, its Metal5 plate
proc cell_width {cell} {
    place $cell size_probe 0 0
    select cell size_probe
    lassign [box values] x1 y1 x2 y2
    delete
    return [expr {$x2 - $x1}]
}

# Generated cap_cmim cell of one size
proc mim_cell {side args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim mim_template w $side l $side {*}$args
    set cell [instance list celldef mim_template]
    select cell mim_template
    delete
    return $cell
}

# Via stack from a Metal5 plate down to a Metal3 line at (x, y)
proc plate_stack {x y} {
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.75}] [expr {$x + 0.3}] [expr {$y + 0.75}]
    square via3 $x [expr {$y - 0.45}] 0.1
    square via4 $x [expr {$y + 0.45}] 0.1
}

# Metal5 to TopMetal1 contact at (x, y)
proc top_via1 {x y} {
    square m5 $x $y 0.5
    square via5 $x $y 0.31
    square m6 $x $y 0.85
}

# TopMetal1 to TopMetal2 contact at (x, y)
proc top_via2 {x y} {
    square via6 $x $y 0.95
}

# TopMetal2 line of 2 um along x = x from y1 to y2, contacts at both ends
proc riser {x y1 y2} {
    rect m7 [expr {$x - 1.0}] [expr {min($y1, $y2) - 0.95}] [expr {$x + 1.0}] [expr {max($y1, $y2) + 0.95}]
    top_via2 $x $y1
    top_via2 $x $y2
}

# ---- Cells -----------------------------------------------------------------

load cdac_array
box 0um 0um 0um 0um

set unit_cell   [mim_cell $unit_side ccov $unit_cover]
set bridge_cell [mim_cell $bridge_side]
set trim_cells  {}
foreach side $trim_sides {
    lappend trim_cells [mim_cell $side]
}

# ---- Unit grid -------------------------------------------------------------

# Core cell (column, row) is grid cell (column + 1, row + 1); the outer ring
# of the 10 x 10 grid is dummies.
if {[llength $placement] != 64} {
    error "placement table holds [llength $placement] entries, not 64"
}

array set count {}
set dummy_count 0
set dummy_cells {}

for {set j 0} {$j < 10} {incr j} {
    for {set i 0} {$i < 10} {incr i} {
        set x [expr {[grid_x $i] - $plate_half}]
        set y [expr {[grid_y $j] - $plate_half}]
        set unit [entry $i $j]
        if {$unit eq "ring" || $unit eq "d"} {
            place $unit_cell xcdum_$dummy_count $x $y
            incr dummy_count
            lappend dummy_cells [list $i $j]
            continue
        }
        set side [string index $unit 0]
        set bit [string range $unit 1 end]
        set top_net [lindex $columns [expr {$i - 1}]]
        if {[string index $top_net end] ne [string toupper $side]} {
            error "$unit in column [expr {$i - 1}] lies under $top_net"
        }
        if {![info exists count($side$bit)]} {
            set count($side$bit) 0
        }
        place $unit_cell xc$side${bit}_$count($side$bit) $x $y
        incr count($side$bit)
    }
}

# ---- VSSA shield, Metal4 ---------------------------------------------------

# One plane under the grid, opened under each active unit and the column
# gaps beside it. What is left runs along the gaps between rows, where the
# Metal3 lines cross, and under the ring, so no bottom-plate line is seen
# from the top plates; the plates themselves cover the rest.
set grid_edge [expr {[grid_x 9] + $plate_half}]
set plane_edge [expr {$grid_edge + 3.0}]
set plane_top [expr {[grid_y 9] + $pitch_y / 2.0}]
rect m4 -$plane_edge -$plane_top $plane_edge $plane_top

for {set j 1} {$j <= 8} {incr j} {
    for {set i 1} {$i <= 8} {incr i} {
        if {[entry $i $j] eq "d"} continue
        clear m4 [expr {([grid_x [expr {$i - 1}]] + [grid_x $i]) / 2.0}] [expr {[grid_y $j] - $plate_half}] \
            [expr {([grid_x $i] + [grid_x [expr {$i + 1}]]) / 2.0}] [expr {[grid_y $j] + $plate_half}]
    }
}

# Dummy plates to the shield
foreach cell $dummy_cells {
    lassign $cell i j
    foreach dx {-2.0 2.0} {
        foreach dy {-2.0 2.0} {
            square via4 [expr {[grid_x $i] + $dx}] [expr {[grid_y $j] + $dy}] 0.1
        }
    }
}

pin VSSA m4 -$plane_edge -$plane_top [expr {-$plane_edge + 1.0}] [expr {-$plane_top + 1.0}]

# ---- Top plates ------------------------------------------------------------

# A TopMetal1 strip joins the units of one column and covers their plates'
# upper and lower margins, so every unit sees the same TopMetal1 over its
# own plate. A dummy splits the strip. A TopMetal2 riser takes each piece
# of the column out over the ring to its bus, at the top for P and at the
# bottom for N; the buses are nested so that no riser crosses another bus.
array set bus_left {}
array set bus_right {}
for {set i 1} {$i <= 8} {incr i} {
    set x [grid_x $i]
    set net [lindex $columns [expr {$i - 1}]]
    set side [column_side $i]
    set start 0
    set contacts {}
    for {set j 1} {$j <= 9} {incr j} {
        if {$j <= 8 && [entry $i $j] ne "d"} {
            if {$start == 0} { set start $j }
            continue
        }
        if {$start > 0} {
            set last [expr {$j - 1}]
            rect m6 [expr {$x - $strip_half}] [expr {[grid_y $start] - $plate_half}] \
                [expr {$x + $strip_half}] [expr {[grid_y $last] + $plate_half}]
            lappend contacts [grid_y [expr {$side > 0 ? $last : $start}]]
            set start 0
        }
    }
    foreach y $contacts {
        top_via2 $x $y
    }
    set far [expr {$side > 0 ? [tcl::mathfunc::min {*}$contacts] : [tcl::mathfunc::max {*}$contacts]}]
    set bus [expr {$side * ([string match TOP* $net] ? $top_bus : $vl_bus)}]
    riser $x $far $bus
    if {![info exists bus_left($net)] || $x < $bus_left($net)} { set bus_left($net) $x }
    if {![info exists bus_right($net)] || $x > $bus_right($net)} { set bus_right($net) $x }
}

# The VL buses reach out to the trim banks
foreach net {VLP VLN} {
    set bus_left($net) [expr {min($bus_left($net), -14.0)}]
    set bus_right($net) [expr {max($bus_right($net), 14.0)}]
}
foreach net {TOPP VLP TOPN VLN} {
    set side [expr {[string index $net end] eq "P" ? 1 : -1}]
    set y [expr {$side * ([string match TOP* $net] ? $top_bus : $vl_bus)}]
    rect m6 [expr {$bus_left($net) - 1.0}] [expr {$y - $bus_half}] \
        [expr {$bus_right($net) + 1.0}] [expr {$y + $bus_half}]
    pin $net m6 [expr {$bus_left($net) - 0.5}] [expr {$y - 0.5}] \
        [expr {$bus_left($net) + 0.5}] [expr {$y + 0.5}]
}

# ---- VSSA top plates and lines ---------------------------------------------

# A TopMetal1 frame joins the ring dummies' top plates and is tied to the
# shield at its corners. It holds the VSSA lines over the gaps where a TOP
# column meets a VL column, and across both ends between Ca and the VL bus.
# A core dummy, under its column's riser, reaches the shield through a
# TopVia1 in the gap beside it.
set ring_x [grid_x 9]
set ring_y [grid_y 9]
foreach y [list -$ring_y $ring_y] {
    rect m6 [expr {-$ring_x - $strip_half}] [expr {$y - $strip_half}] \
        [expr {$ring_x + $strip_half}] [expr {$y + $strip_half}]
}
foreach x [list -$ring_x $ring_x] {
    rect m6 [expr {$x - $strip_half}] [expr {-$side_line - $line_half}] \
        [expr {$x + $strip_half}] [expr {$side_line + $line_half}]
}
foreach y [list -$side_line $side_line] {
    rect m6 [expr {-$ring_x - $strip_half}] [expr {$y - $line_half}] \
        [expr {$ring_x + $strip_half}] [expr {$y + $line_half}]
}
for {set k 1} {$k < 8} {incr k} {
    if {![top_meets_vl $k]} continue
    if {[string match VL* [lindex $columns $k]]} {
        set x [expr {[grid_x [expr {$k + 1}]] - $line_offset}]
    } else {
        set x [expr {[grid_x $k] + $line_offset}]
    }
    rect m6 [expr {$x - $line_half}] -$ring_y [expr {$x + $line_half}] $ring_y
}
foreach x [list -1 1] {
    foreach y [list -1 1] {
        set tie_x [expr {$x * ($grid_edge + 1.8)}]
        rect m6 [expr {$x * $ring_x}] [expr {$y * $ring_y - $strip_half}] \
            [expr {$tie_x + $x * 0.85}] [expr {$y * $ring_y + $strip_half}]
        top_via1 $tie_x [expr {$y * $ring_y}]
        rect m5 [expr {$tie_x - 0.5}] [expr {$y * $ring_y - 1.0}] [expr {$tie_x + 0.5}] [expr {$y * $ring_y + 1.0}]
        square via4 $tie_x [expr {$y * $ring_y - 0.75}] 0.1
        square via4 $tie_x [expr {$y * $ring_y + 0.75}] 0.1
    }
}

foreach cell $dummy_cells {
    lassign $cell i j
    if {[entry $i $j] ne "d"} continue
    set outward [expr {$i <= 4 ? -1 : 1}]
    set x [expr {([grid_x $i] + [grid_x [expr {$i + $outward}]]) / 2.0 - $outward * 0.05}]
    set y [grid_y $j]
    rect m6 [expr {[grid_x $i] + $outward * $strip_half}] [expr {$y - $strip_half}] \
        [expr {$x + $outward * 0.63}] [expr {$y + $strip_half}]
    rect m5 [expr {$x - 0.31}] [expr {$y - 1.05}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    square via5 $x $y 0.31
    square m4 $x [expr {$y - 0.85}] 0.3
    square via4 $x [expr {$y - 0.85}] 0.1
}

# ---- Bottom plates ---------------------------------------------------------

# Each column takes its bits on Metal3 lines under the shield to Metal2
# buses under the ring row of its side, which run to the pins at the left
# edge.
set bottom_buses(1) {BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BPD}
set bottom_buses(-1) {BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BND}
array set bottom_bus_y {}
foreach side {1 -1} {
    set index 0
    foreach net $bottom_buses($side) {
        set bottom_bus_y($net) [expr {$side * ($ring_y - 4.0 + $index * 0.9)}]
        incr index
    }
}

array set net_right {}
for {set i 1} {$i <= 8} {incr i} {
    set side [column_side $i]
    array unset slot_net
    array unset slot_far
    for {set j 1} {$j <= 8} {incr j} {
        set unit [entry $i $j]
        if {$unit eq "d"} continue
        set net B[string toupper $unit]
        set slot $track_slot([string range $unit 1 end])
        if {[info exists slot_net($slot)] && $slot_net($slot) ne $net} {
            error "column [expr {$i - 1}] has $slot_net($slot) and $net on one line"
        }
        set slot_net($slot) $net
        set x [expr {[grid_x $i] + [lindex $track_offsets $slot]}]
        plate_stack $x [grid_y $j]
        set far [expr {[grid_y $j] - $side * 0.75}]
        if {![info exists slot_far($slot)] || $side * $far < $side * $slot_far($slot)} {
            set slot_far($slot) $far
        }
    }
    foreach slot [array names slot_net] {
        set net $slot_net($slot)
        set x [expr {[grid_x $i] + [lindex $track_offsets $slot]}]
        rect m3 [expr {$x - 0.25}] $slot_far($slot) [expr {$x + 0.25}] \
            [expr {$bottom_bus_y($net) + $side * 0.25}]
        square via2 $x $bottom_bus_y($net) 0.1
        if {![info exists net_right($net)] || $x > $net_right($net)} { set net_right($net) $x }
    }
}

foreach net [array names bottom_bus_y] {
    set y $bottom_bus_y($net)
    rect m2 -$plane_edge [expr {$y - 0.2}] [expr {$net_right($net) + 0.35}] [expr {$y + 0.2}]
    pin $net m2 -$plane_edge [expr {$y - 0.2}] [expr {-$plane_edge + 0.4}] [expr {$y + 0.2}]
}

# ---- Bridge and trim capacitors --------------------------------------------

# Ca sits on the centre line beyond the TOP bus, P above and N below. Its
# top plate drops straight onto the TOP bus; its bottom plate reaches the VL
# bus by a Metal5 tab under the VSSA line. The trim bank lies beyond the VL
# bus, each top plate dropping onto it, and its bottom plates leave on
# Metal3 to the pins at the edge.
set bridge_width [cell_width $bridge_cell]
set half [expr {$bridge_width / 2.0}]
set trim_widths {}
foreach cell $trim_cells {
    lappend trim_widths [cell_width $cell]
}
set bank_width [expr {[tcl::mathop::+ {*}$trim_widths] + 3.0}]

foreach side {P N} sign {1 -1} {
    # Ca
    set near [expr {$sign * $bridge_edge}]
    set bottom [expr {$sign > 0 ? $near : $near - $bridge_width}]
    place $bridge_cell xca_[string tolower $side] -$half $bottom
    set plate_near [expr {$near + $sign * 0.8}]
    rect m6 -1.0 [expr {$sign * $top_bus}] 1.0 $plate_near
    set x_tab [expr {-$half + 1.2}]
    rect m5 [expr {$x_tab - 1.0}] [expr {$near + $sign * ($bridge_width - 0.5)}] \
        [expr {$x_tab + 1.0}] [expr {$sign * ($vl_bus + 1.5)}]
    top_via1 $x_tab [expr {$sign * $vl_bus}]

    # Trim bank, Ct x 8 first from the left
    set near [expr {$sign * $trim_edge}]
    set left [expr {-$bank_width / 2.0}]
    foreach cell [lreverse $trim_cells] width [lreverse $trim_widths] bit {3 2 1 0} {
        set bottom [expr {$sign > 0 ? $near : $near - $width}]
        place $cell xct[string tolower $side]$bit $left $bottom
        set x [expr {$left + $width / 2.0}]
        set y [expr {$bottom + $width / 2.0}]
        set strap [expr {min(1.0, $width / 2.0 - 0.8)}]
        rect m6 [expr {$x - $strap}] [expr {$sign * $vl_bus}] [expr {$x + $strap}] [expr {$near + $sign * 0.8}]
        plate_stack $x $y
        rect m3 [expr {$x - 0.25}] [expr {$y - $sign * 0.75}] [expr {$x + 0.25}] [expr {$sign * $cell_edge}]
        pin CT$side$bit m3 [expr {$x - 0.25}] [expr {$sign * ($cell_edge - 0.5)}] \
            [expr {$x + 0.25}] [expr {$sign * $cell_edge}]
        set left [expr {$left + $width + 1.0}]
    }
}

# ---- Output ----------------------------------------------------------------

foreach name [lsort [array names count]] {
    puts "cdac_array: $name $count($name) units"
}
puts "cdac_array: $dummy_count dummy units"

file mkdir build/layout
gds write build/layout/cdac_array.gds
quit -noprompt
