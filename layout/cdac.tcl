# TACET CDAC layout, 32 by 32 MIM units in a ring of dummies, written by make layout
#
# Units go to bits by rule. Whole columns go in mirror pairs (c, 31 - c) to b9..b6, and the
# two central columns are split by a row's distance from the centre row, so that (r, 15) and
# (31 - r, 16) always carry the same bit. Every bit from b1 up is then point-symmetric about
# the array's centre and a linear gradient cancels in its weight. b0 and BT take two
# diagonal central cells, b1 the other two.

set out_dir build/layout
file mkdir $out_dir
source layout/common.tcl

# Helpers

# Contacts and MIM layers are painted last, over the metal drawn around them
set cuts {}

proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

proc square {layer x y half} {
    cut $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    square via2 $x $y 0.14
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    square via3 $x $y 0.16
}

# Array geometry
#
# A unit is the kit's 1 um cap_mim_m3_1 (capm 1.0 by 1.0, contact 0.6, metal4 0.61) on a
# metal3 plate that reaches 0.14 past the capm and 0.41 below it, where a via2 fits 0.1
# from the capm. We paint it here rather than call the kit's procedure, which always adds a
# bottom-plate contact up to metal4 1.46 um to the side: that leaves no 2.5 um pitch and
# puts the bottom plate on TOP's layer. capm.11 (1.34 um from a capm to unrelated metal3)
# sets both pitches.

set pitch_x 2.5
set pitch_y 2.76
set size 32
set centre [expr {$size / 2}]
set plate_half 0.64
set plate_top 0.64
set plate_bottom 0.91
set tab_y -0.74
set strap 0.3

proc column_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc row_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

proc unit {x y} {
    global plate_half plate_top plate_bottom
    rect metal3 [expr {$x - $plate_half}] [expr {$y - $plate_bottom}] [expr {$x + $plate_half}] [expr {$y + $plate_top}]
    rect metal4 [expr {$x - 0.305}] [expr {$y - 0.305}] [expr {$x + 0.305}] [expr {$y + 0.305}]
    square mimcap $x $y 0.5
    square mimcc $x $y 0.3
}

# Bit of a unit: 9..0, or t for BT

proc trailing_zeros {value} {
    set count 0
    while {$value % 2 == 0} {
        set value [expr {$value / 2}]
        incr count
    }
    return $count
}

proc bit_of {column row} {
    global size centre
    if {$column != $centre - 1 && $column != $centre} {
        # Column pairs 1..15 from the edge in ruler order: 9 8 9 7 9 8 9 6 9 8 9 7 9 8 9
        set pair [expr {min($column, $size - 1 - $column) + 1}]
        return [expr {9 - [trailing_zeros $pair]}]
    }
    # Central columns by row distance from the centre: 1 for b2, 2..3 b3, 4..7 b4, 8..15 b5
    set distance [expr {max($row - $centre, $centre - 1 - $row)}]
    if {$distance > 0} {
        return [expr {2 + int(floor(log($distance) / log(2) + 1e-9))}]
    }
    if {$row == $column} {
        return [expr {$row == $centre - 1 ? 0 : "t"}]
    }
    return 1
}

# Runs of one bit down a column, from the bottom: {bit first_row last_row}
proc blocks {column} {
    global size
    set found {}
    set start 0
    for {set row 1} {$row <= $size} {incr row} {
        if {$row == $size || [bit_of $column $row] ne [bit_of $column $start]} {
            lappend found [list [bit_of $column $start] $start [expr {$row - 1}]]
            set start $row
        }
    }
    return $found
}

load cdac -silent
select top cell
edit

# Units

for {set column 0} {$column < $size} {incr column} {
    for {set row 0} {$row < $size} {incr row} {
        unit [column_x $column] [row_y $row]
    }
}

# Dummy ring
#
# Dummy plates join into one metal3 ring on VSS, and each dummy's top plate goes down to it
# through a via3 beside its capm, so LVS sees a shorted device and drops it. The via3 sits in
# the ring's metal between two dummies, to the right along a row and above along a column
# (below at the top corners).

set low -1
set high $size
set ring_left [expr {[column_x $low] - $plate_half}]
set ring_right [expr {[column_x $high] + $plate_half}]
set ring_bottom [expr {[row_y $low] - $plate_bottom}]
set ring_top [expr {[row_y $high] + $plate_top}]
foreach row [list $low $high] {
    rect metal3 $ring_left [expr {[row_y $row] - $plate_bottom}] $ring_right [expr {[row_y $row] + $plate_top}]
}
foreach column [list $low $high] {
    set x [column_x $column]
    rect metal3 [expr {$x - $plate_half}] $ring_bottom [expr {$x + $plate_half}] $ring_top
}

set dummy_gap_x 0.84
set dummy_gap_y 1.38
for {set column $low} {$column <= $high} {incr column} {
    for {set row $low} {$row <= $high} {incr row} {
        set on_side [expr {$column == $low || $column == $high}]
        if {!$on_side && $row != $low && $row != $high} {
            continue
        }
        set x [column_x $column]
        set y [row_y $row]
        unit $x $y
        if {$on_side} {
            set y_via [expr {$row == $high ? $y - $dummy_gap_y : $y + $dummy_gap_y}]
            vwire metal4 $x $y $y_via 0.38
            via3 $x $y_via
        } else {
            set x_via [expr {$x + $dummy_gap_x}]
            hwire metal4 $x $x_via $y 0.38
            via3 $x_via $y
        }
    }
}

# TOP: one metal4 strap up each column over its units' contacts, joined by a bus along row 0
#
# An outer column has a strap on one side only, so it misses the fringe that an inner
# column gets from its neighbour's strap. Its spine (below) grows outwards, and a 5 um TOP
# stub beside it runs over that metal from the bus. The outer columns' coupling to TOP came
# out 0.33 fF short each without either, 0.15 fF short with the wider spine alone, and within
# 0.01 fF with both.

set last_x [column_x [expr {$size - 1}]]
set top_exit_x [expr {[column_x 0] - $pitch_x / 2.0}]
set stub_x [expr {$last_x + $pitch_x / 2.0}]
set stub_length 5.0
for {set column 0} {$column < $size} {incr column} {
    vwire metal4 [column_x $column] 0 [row_y [expr {$size - 1}]] $strap
}
hwire metal4 [expr {$top_exit_x - $strap / 2.0}] [expr {$stub_x + $strap / 2.0}] 0 $strap
foreach x [list $top_exit_x $stub_x] {
    vwire metal4 $x 0 $stub_length $strap
}

# Bit lines
#
# Every plate drops through a via2 in its tab onto a metal2 spine of its run, which spans the
# column to the middle of the gaps around it. The plates themselves are never joined. So
# under TOP's straps the array is metal2 of the bits throughout, split only by 0.14 um slits,
# and each unit sees the same strap over the same metal whichever bit it is. With the plates
# of a run joined instead, every end of a run in the central columns lost about 50 aF of its
# coupling to TOP, 0.34 fF for b2. The outer columns' spines reach out towards the dummy
# columns, under TOP's stubs, to just short of the 3 um width where met2.3b asks 0.28 um.
#
# A column's lowest run drops from its spine to its bit's bus. The other runs of the central
# columns each go down a metal1 track under their own column, shielded from TOP by the
# spines above.

set spine_half [expr {$pitch_x / 2.0 - 0.07}]
set spine_outer [expr {2.98 - $spine_half}]
set gap_middle [expr {($pitch_y + $plate_top - $plate_bottom) / 2.0}]
set track_pitch 0.34
set drop_width 0.3
set track_width 0.14

# Bus region under the dummy row: tracks fan out into the gaps at their own y, then eleven
# metal3 buses from B9 down to BT. The first bus keeps capm.11's 1.34 um from the dummy capms.
set y_fan -4.0
set fan_step 0.45
set bus_first [expr {$y_fan - 5 * $fan_step - 0.6}]
set bus_pitch 0.8
set bus_width 0.4
set nets {9 8 7 6 5 4 3 2 1 0 t}
proc bus_y {bit} {
    global nets bus_first bus_pitch
    return [expr {$bus_first - [lsearch $nets $bit] * $bus_pitch}]
}
set y_edge [expr {[bus_y t] - 1.2}]

# Connections to each bus, {x y_from width} from above
foreach bit $nets {
    set taps($bit) {}
}

for {set column 0} {$column < $size} {incr column} {
    set x [column_x $column]
    for {set row 0} {$row < $size} {incr row} {
        via2 $x [expr {[row_y $row] + $tab_y}]
    }
    foreach block [blocks $column] {
        lassign $block bit first last
        set bottom [expr {[row_y $first] - $pitch_y + $gap_middle + 0.07}]
        set top [expr {[row_y $last] + $gap_middle - 0.07}]
        set left [expr {$x - ($column == 0 ? $spine_outer : $spine_half)}]
        set right [expr {$x + ($column == $size - 1 ? $spine_outer : $spine_half)}]
        rect metal2 $left $bottom $right $top
    }
    set lowest [lindex [blocks $column] 0]
    set bottom [expr {[row_y 0] - $pitch_y + $gap_middle + 0.07}]
    lappend taps([lindex $lowest 0]) [list $x $bottom $drop_width]
}

foreach {column direction} [list [expr {$centre - 1}] -1 $centre 1] {
    set x [column_x $column]
    set runs [lrange [blocks $column] 1 end]
    set bits {}
    foreach run $runs {
        set bit [lindex $run 0]
        if {[lsearch $bits $bit] < 0} {
            lappend bits $bit
        }
    }

    # Tracks from the outer side inwards, each to its run's spine below the lowest unit
    set index 0
    foreach bit $bits {
        set offset [expr {$direction * (2.5 - $index) * $track_pitch}]
        set x_track [expr {$x + $offset}]
        set top $y_fan
        foreach run $runs {
            lassign $run run_bit first
            if {$run_bit ne $bit} {
                continue
            }
            set y [expr {[row_y $first] - $pitch_y + $gap_middle + 0.27}]
            via1 $x_track $y
            set top [expr {max($top, $y)}]
        }

        # Out into the two gaps on the outer side, the outermost track first and highest
        set gap [expr {$index < 3 ? 2 : 1}]
        set x_gap [expr {$x + $direction * ($gap - 0.5) * $pitch_x + ($index % 3 - 1) * 0.43}]
        set y_turn [expr {$y_fan - $index * $fan_step}]
        vwire metal1 $x_track $y_turn $top $track_width
        hwire metal1 [expr {min($x_track, $x_gap) - 0.13}] [expr {max($x_track, $x_gap) + 0.13}] $y_turn 0.26
        via1 $x_gap $y_turn
        lappend taps($bit) [list $x_gap $y_turn 0.2]
        incr index
    }
}

# Ports: one gap each along the bottom edge, clear of the gaps that the tracks use

set used [list [expr {$centre - 2}] [expr {$centre - 1}] [expr {$centre + 1}] [expr {$centre + 2}]]
set free {}
for {set gap 1} {$gap < $size} {incr gap} {
    if {[lsearch $used $gap] < 0} {
        lappend free $gap
    }
}
set index 0
foreach bit $nets {
    set gap [lindex $free [expr {round($index * ([llength $free] - 1) / double([llength $nets] - 1))}]]
    set port_x($bit) [expr {[column_x $gap] - $pitch_x / 2.0}]
    incr index
}

foreach bit $nets {
    set y_bus [bus_y $bit]
    set xs [list $port_x($bit)]
    foreach tap $taps($bit) {
        lassign $tap x y width
        vwire metal2 $x $y $y_bus $width
        via2 $x $y_bus
        lappend xs $x
    }
    via2 $port_x($bit) $y_bus
    vwire metal2 $port_x($bit) $y_bus $y_edge 0.2
    hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y_bus $bus_width
}

# TOP leaves past the left end of the buses, VSS from the ring's right side

vwire metal4 $top_exit_x 0 $y_edge $strap
set vss_x [column_x $high]
vwire metal3 $vss_x $ring_bottom $y_edge 0.6

# Contacts and MIM layers
foreach item $cuts {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# Labels: ports in the schematic's order

set y_pin [expr {$y_edge + 0.1}]
pin TOP metal4 $top_exit_x $y_pin 1
set index 2
foreach bit $nets {
    pin [expr {$bit eq "t" ? "BT" : "B$bit"}] metal2 $port_x($bit) $y_pin $index
    incr index
}
pin VSS metal3 $vss_x $y_pin $index

select top cell
gds write $out_dir/cdac.gds
quit -noprompt
