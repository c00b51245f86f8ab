# TACET bottom-plate switch layout from the kit's device generators, written by make layout

set out_dir build/layout
file mkdir $out_dir
source layout/common.tcl

# Helpers

# A row of via2 cuts under a wide metal3 column
proc via2_bar {x width y} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half - 0.045}] [expr {$y - 0.14}] [expr {$x + $half + 0.045}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - $half - 0.025}] [expr {$y - 0.165}] [expr {$x + $half + 0.025}] [expr {$y + 0.165}]
    cut_box via2 [expr {$x - $half}] [expr {$y - 0.14}] [expr {$x + $half}] [expr {$y + 0.14}]
}

# Device placement
#
# The generator centres a device and its guard ring on the cell origin. Its geometry follows
# from w, l and nf, and we keep the offsets here (taken from the generator's output) so that
# wires can land on the strips and pads:
#   strip pitch l + 0.29, or 0.48 for several fingers of 0.15 um, whose gate pads then
#   alternate (even fingers at the bottom, odd ones at the top)
#   source/drain strips, metal1 0.23 wide: x = cx + (k - nf/2) pitch, y = cy +- w/2
#   gate pads, metal1 0.23 high: y = cy +- (w/2 + 0.275 nfet, 0.32 pfet)
#   guard ring outer edge: x = +-(nf pitch/2 + 0.655), y = +-(w/2 + 0.87 nfet, 0.915 pfet)

proc finger_pitch {l nf} {
    return [expr {$nf > 1 && $l < 0.3 ? 0.48 : $l + 0.29}]
}

proc ring_half {l nf} {
    return [expr {$nf * [finger_pitch $l $nf] / 2.0 + 0.655}]
}

proc device {name model w l nf cx cy {extra {}}} {
    global geometry
    place_device $name $model $w $l $nf $cx $cy $extra

    set pfet [string match pfet* $model]
    set pitch [finger_pitch $l $nf]
    set staggered [expr {$nf > 1 && $l < 0.3}]
    set pad [expr {$pfet ? 0.32 : 0.275}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set top_pads {}
    set bottom_pads {}
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
        if {!$staggered || $k % 2 == 1} {
            lappend top_pads $x
        }
        if {!$staggered || $k % 2 == 0} {
            lappend bottom_pads $x
        }
    }
    set geometry($name) [dict create cx $cx cy $cy w $w l $l \
        strips $strips top_pads $top_pads bottom_pads $bottom_pads \
        pad_top [expr {$cy + $w / 2.0 + $pad}] pad_bottom [expr {$cy - $w / 2.0 - $pad}] \
        pad_half [expr {max(0.145, $l / 2.0 - 0.02)}] \
        ring_x [ring_half $l $nf] ring_y [expr {$w / 2.0 + ($pfet ? 0.915 : 0.87)}]]
}

# Gate pads of one side joined by a metal1 bar, which may run on to x_to
proc gate_bar {name side {x_to {}}} {
    set pads [get $name ${side}_pads]
    set half [get $name pad_half]
    set y [get $name pad_$side]
    set x2 [expr {$x_to eq {} ? [lindex $pads end] + $half : $x_to}]
    rect metal1 [expr {[lindex $pads 0] - $half}] [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Even strips of a device (its sources) via1 onto a metal2 bar
proc source_bar {name y half} {
    set strips [get $name strips]
    for {set k 0} {$k < [llength $strips]} {incr k 2} {
        via1 [lindex $strips $k] $y v
    }
    rect metal2 [expr {[lindex $strips 0] - 0.16}] [expr {$y - $half}] [expr {[lindex $strips end] + 0.16}] [expr {$y + $half}]
}

# Outer edge of a ring's top or bottom side
proc ring_edge {name side} {
    if {$side eq "top"} {
        return [expr {[get $name cy] + [get $name ring_y]}]
    }
    return [expr {[get $name cy] - [get $name ring_y]}]
}

load dac_switch -silent
select top cell
edit

# Floorplan
#
# A PMOS row over an NMOS row. The logic is a row of slices, one gate input each: the
# slice's PMOS sits over its NMOS and a metal1 gate line joins their pads across the channel
# between the rows. The switches follow on the right. Nets of the logic run on metal2
# tracks in the channel, and each output drops to its track in a metal3 column from a stack
# on its drain strip. PMOS rings share their bottom edge and NMOS rings their top edge, so
# every gate pad that faces the channel lies on one line.

# Slices from the left: gate, PMOS name, width, left and right strip nets, then the NMOS
set slices {
    SAMPLE   MPSB   0.84 VDD    SAMPLE_B  MNSB   0.42 VSS    SAMPLE_B
    D        MPDB   0.84 VDD    D_B       MNDB   0.42 VSS    D_B
    SAMPLE_B MPBEN1 1.26 VDD    BEN_S1    MNBEN1 0.42 VSS    BUS_EN
    UP_ON    MPBEN2 1.26 BEN_S1 BEN_S2    MNBEN2 0.42 BUS_EN VSS
    DN_ON    MPBEN3 1.26 BEN_S2 BUS_EN    MNBEN3 0.42 VSS    BUS_EN
    BUS_EN   MPBOFF 2    VDD    BUS_OFF   MNBOFF 1    VSS    BUS_OFF
    BUS_OFF  MPBON  1.3  VDD    BUS_ON    MNBON  0.65 VSS    BUS_ON
    SAMPLE   MPCV1  0.84 VDD    CV_S1     MNCV1  0.42 VSS    CONV
    BUS_ON   MPCV2  0.84 CV_S1  CONV      MNCV2  0.42 CONV   VSS
    CONV     MPHD   0.84 VDD    HOLD      MNHD   0.42 VSS    HOLD
    HOLD     MPUEN1 1.26 VDD    UEN_S1    MNUEN1 0.42 VSS    UP_EN
    D_B      MPUEN2 1.26 UEN_S1 UEN_S2    MNUEN2 0.42 UP_EN  VSS
    DN_ON    MPUEN3 1.26 UEN_S2 UP_EN     MNUEN3 0.42 VSS    UP_EN
    UP_EN    MPUOFF 2    VDD    UP_OFF    MNUOFF 1    VSS    UP_OFF
    UP_OFF   MPUON  1.3  VDD    UP_ON     MNUON  0.65 VSS    UP_ON
    HOLD     MPDEN1 1.26 VDD    DEN_S1    MNDEN1 0.42 VSS    DN_EN
    D        MPDEN2 1.26 DEN_S1 DEN_S2    MNDEN2 0.42 DN_EN  VSS
    UP_ON    MPDEN3 1.26 DEN_S2 DN_EN     MNDEN3 0.42 VSS    DN_EN
    DN_EN    MPDOFF 0.84 VDD    DN_OFF    MNDOFF 0.42 VSS    DN_OFF
    DN_OFF   MPDON  1.3  VDD    DN_ON     MNDON  0.65 VSS    DN_ON
}

# Single-finger rings abut on a shared side
set slice_pitch [expr {2 * [ring_half 0.15 1] - 0.17}]

set y_pbot 0.0
set y_track0 0.60
set track_pitch 0.46
set y_pstack [expr {$y_pbot + 1.10}]

# Switches on the right: MBP over MBN and MUP over MUN, with MDN last. MDN's fingers are
# the tallest of the NMOS row, and a shorter ring on its right would meet its gate bar with
# its own VSS metal. MUP is 28 um wide, so that it returns TOP after a comparator firing as
# fast as MDN does. Its four 7 um fingers extract to fewer devices than seven of 4 um and
# set the cell's height. Name, model, finger width, length and fingers of each.
set switches {
    MBP pfet_01v8_lvt 4   0.35 4
    MUP pfet_01v8_lvt 7   0.35 4
    MBN nfet_01v8_lvt 2   0.15 4
    MDN nfet_01v8     2.5 0.15 2
    MUN nfet_01v8_lvt 2   0.15 2
}
foreach {name model w l nf} $switches {
    dict set switch_size $name [list $model $w $l $nf]
}

proc switch_half {name} {
    global switch_size
    lassign [dict get $switch_size $name] - - l nf
    return [ring_half $l $nf]
}

# Centre of finger k of a switch
proc finger_x {name cx k} {
    global switch_size
    lassign [dict get $switch_size $name] - - l nf
    return [expr {$cx + ($k + 0.5 - $nf / 2.0) * [finger_pitch $l $nf]}]
}

set slice_count [expr {[llength $slices] / 9}]
set x_switch [expr {($slice_count - 1) * $slice_pitch + [ring_half 0.15 1] - 0.17}]
set cx_mbp [expr {$x_switch + [switch_half MBP]}]
set cx_mup [expr {$cx_mbp + [switch_half MBP] - 0.17 + [switch_half MUP]}]
set cx_mbn [expr {$x_switch + [switch_half MBN]}]
set cx_mun [expr {$cx_mbn + [switch_half MBN] - 0.17 + [switch_half MUN]}]
set cx_mdn [expr {$cx_mun + [switch_half MUN] - 0.17 + [switch_half MDN]}]

# Where each switch gate drops to its track: a PMOS finger and an NMOS top-pad (odd)
# finger chosen so that no two drops come within 0.58 um of each other
set switch_taps [list \
    BUS_OFF [finger_x MBP $cx_mbp 0] \
    UP_OFF [finger_x MUP $cx_mup 1] \
    BUS_ON [finger_x MBN $cx_mbn 3] \
    DN_ON [finger_x MDN $cx_mdn 1] \
    UP_ON [finger_x MUN $cx_mun 1]]

# Nets of the logic: gate taps, and drain drops found from the strip nets. Neighbouring
# strips of one net are joined by a metal1 jumper over the shared ring and drop once.
set supplies {p VDD n VSS}
set taps [dict create]
set drops {}
set jumpers {}
for {set i 0} {$i < $slice_count} {incr i} {
    set cx [expr {$i * $slice_pitch}]
    dict lappend taps [lindex $slices [expr {9 * $i}]] $cx
}
foreach {net x} $switch_taps {
    dict lappend taps $net $x
}
foreach row {p n} offset {1 5} {
    set strips {}
    for {set i 0} {$i < $slice_count} {incr i} {
        set cx [expr {$i * $slice_pitch}]
        set base [expr {9 * $i + $offset}]
        lappend strips [list [lindex $slices [expr {$base + 2}]] [expr {$cx - 0.22}] $i 0]
        lappend strips [list [lindex $slices [expr {$base + 3}]] [expr {$cx + 0.22}] $i 1]
    }
    set previous {}
    foreach item $strips {
        lassign $item net x
        if {$net eq [dict get $supplies $row]} {
            set previous {}
            continue
        }
        if {$previous ne {} && [lindex $previous 0] eq $net} {
            lappend jumpers [list $row [lindex $previous 1] $x [lindex $previous 2]]
            set previous {}
            continue
        }
        if {[dict exists $taps $net]} {
            lappend drops [list $net $x $row [lindex $item 2]]
        }
        set previous [list $net $x [lindex $item 2]]
    }
}

# Tracks by the left-edge rule: each net spans its taps and drops, and shares a track
# with nets that end 0.16 um or more before it starts. The top track runs over the PMOS
# gate pads and the bottom one over the NMOS pads. A PMOS switch's gate comes down across
# the tracks and an NMOS switch's goes up, so the NMOS switch gates stay off the top track
# and the PMOS ones off the bottom track.
set gates_from_below {BUS_ON DN_ON UP_ON}
set gates_from_above {BUS_OFF UP_OFF}
set spans {}
foreach net [dict keys $taps] {
    set xs [dict get $taps $net]
    foreach drop $drops {
        if {[lindex $drop 0] eq $net} {
            lappend xs [lindex $drop 1]
        }
    }
    set xs [lsort -real $xs]
    lappend spans [list $net [expr {[lindex $xs 0] - 0.185}] [expr {[lindex $xs end] + 0.185}]]
}
set track_ends {}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net x1 x2
    set index [expr {$net in $gates_from_below ? 1 : 0}]
    while {$index < [llength $track_ends] && [lindex $track_ends $index] + 0.16 > $x1} {
        incr index
    }
    while {$index >= [llength $track_ends]} {
        lappend track_ends -1e9
    }
    lset track_ends $index $x2
    dict set track_index $net $index
    dict set track_span $net [list $x1 $x2]
}
set track_count [llength $track_ends]
foreach net $gates_from_above {
    if {[dict get $track_index $net] == $track_count - 1} {
        incr track_count
    }
}
dict for {net index} $track_index {
    dict set track_of $net [expr {$y_track0 - $index * $track_pitch}]
}

# The bottom track runs over the NMOS gate pads, just clear of the NMOS strips
set y_ntop [expr {$y_track0 - ($track_count - 1) * $track_pitch + 0.58}]
set y_nstack [expr {$y_ntop - 1.10}]

# Logic devices

for {set i 0} {$i < $slice_count} {incr i} {
    set cx [expr {$i * $slice_pitch}]
    lassign [lrange $slices [expr {9 * $i}] [expr {9 * $i + 8}]] gate pname pw - - nname nw
    device $pname pfet_01v8 $pw 0.15 1 $cx [expr {$y_pbot + $pw / 2.0 + 0.915}] {viagt 100 grc 0}
    device $nname nfet_01v8 $nw 0.15 1 $cx [expr {$y_ntop - 0.87 - $nw / 2.0}] {viagb 100 grc 0}
    pad_fill $pname top
    pad_fill $nname bottom

    # Supply strips to their rings
    foreach name [list $pname $nname] offset {3 7} supply {VDD VSS} {
        foreach k {0 1} {
            if {[lindex $slices [expr {9 * $i + $offset + $k}]] eq $supply} {
                tie_to_ring $name $k
            }
        }
    }

    # Gate line across the channel, tapped onto its track
    set y1 [expr {[get $nname pad_top] - 0.115}]
    set y2 [expr {[get $pname pad_bottom] + 0.115}]
    vwire metal1 $cx $y1 $y2 0.29
    via1 $cx [dict get $track_of $gate] h
}

# Jumpers at the strips' mid height
foreach jumper $jumpers {
    lassign $jumper row x1 x2 index
    set name [lindex $slices [expr {9 * $index + ($row eq "p" ? 1 : 5)}]]
    hwire metal1 [expr {$x1 - 0.115}] [expr {$x2 + 0.115}] [get $name cy] 0.26
}

# Drain drops: a stack on the strip and a metal3 column to the track. A PMOS and an NMOS
# drop of one net at one x share their column.
set columns [dict create]
foreach drop $drops {
    lassign $drop net x row
    set y [expr {$row eq "p" ? $y_pstack : $y_nstack}]
    stack $x $y v
    set key [format %.3f $x]
    if {[dict exists $columns $key]} {
        lassign [dict get $columns $key] other y_other
        if {$other ne $net} {
            error "drops of $net and $other share x = $key"
        }
        dict set columns $key [list $net $y_other $y]
    } else {
        dict set columns $key [list $net $y]
    }
}
dict for {key column} $columns {
    set net [lindex $column 0]
    set y_track [dict get $track_of $net]
    set ys [lsort -real [concat [lrange $column 1 end] $y_track]]
    vwire metal3 $key [expr {[lindex $ys 0] - 0.165}] [expr {[lindex $ys end] + 0.165}] 0.33
    via2 $key $y_track
}

# Tracks
dict for {net span} $track_span {
    lassign $span x1 x2
    hwire metal2 $x1 $x2 [dict get $track_of $net] 0.26
}

# Switches
#
# The switches are drawn in few, tall fingers, because the extracted netlist carries every
# finger as a device of its own and each one costs a model evaluation at every iteration.
# Each keeps its edge on the routing channel and grows away from it, so the wiring heights
# below still fall on its strips. OUT takes the odd strips, never more than the
# even ones, to keep its junctions small.

foreach name {MBP MUP MBN MUN MDN} cx [list $cx_mbp $cx_mup $cx_mbn $cx_mun $cx_mdn] \
        extra {{viagt 100 grc 0} {viagt 100} {viagb 100 grc 0} {viagb 100 grc 0} {viagb 100}} {
    lassign [dict get $switch_size $name] model w l nf
    if {[string match pfet* $model]} {
        set cy [expr {$y_pbot + $w / 2.0 + 0.915}]
    } else {
        set cy [expr {$y_ntop - 0.87 - $w / 2.0}]
    }
    device $name $model $w $l $nf $cx $cy $extra
}

# PMOS gates: pads of both sides barred, the channel side dropped to its track
foreach name {MBP MUP} net {BUS_OFF UP_OFF} {
    gate_bar $name top
    gate_bar $name bottom
    set x [dict get $switch_taps $net]
    set y [dict get $track_of $net]
    vwire metal1 $x [expr {$y - 0.16}] [expr {[get $name pad_bottom] + 0.115}] 0.29
    via1 $x $y v
}

# NMOS gates: the fingers' pads alternate, so the two bars meet over the ring's right side
foreach name {MBN MDN MUN} net {BUS_ON DN_ON UP_ON} {
    set x_side [expr {[get $name cx] + [get $name ring_x] - 0.085}]
    gate_bar $name top [expr {$x_side + 0.085}]
    gate_bar $name bottom [expr {$x_side + 0.085}]
    vwire metal1 $x_side [expr {[get $name pad_bottom] - 0.115}] [expr {[get $name pad_top] + 0.115}] 0.17
    set x [dict get $switch_taps $net]
    set y [dict get $track_of $net]
    vwire metal1 $x [expr {[get $name pad_top] - 0.115}] [expr {$y + 0.16}] 0.29
    via1 $x $y v
}

# Sources (the even strips) on metal2 bars: BUS and VUP over the PMOS, BUS, VUP and VLO under
# the NMOS
set y_pbar [expr {$y_pbot + 1.35}]
set y_nbar $y_nstack
source_bar MBP $y_pbar 0.25
source_bar MUP $y_pbar 0.25
foreach name {MBN MDN MUN} {
    source_bar $name $y_nbar 0.16
}

# OUT: stacks on the odd PMOS strips under a metal3 bar, via1 on the odd NMOS strips under
# a metal2 bar, and three wide metal3 columns between them
set y_pout [expr {$y_pbot + 2.45}]
set y_nout [expr {$y_ntop - 1.65}]
foreach name {MBP MUP} {
    set strips [get $name strips]
    for {set k 1} {$k < [llength $strips]} {incr k 2} {
        stack [lindex $strips $k] $y_pout v
    }
}
set x_out1 [expr {[strip MBP 1] - 0.4}]
set x_out2 [expr {[lindex [get MUP strips] end-1] + 0.4}]
hwire metal3 $x_out1 $x_out2 $y_pout 0.8
foreach name {MBN MDN MUN} {
    set strips [get $name strips]
    for {set k 1} {$k < [llength $strips]} {incr k 2} {
        via1 [lindex $strips $k] $y_nout v
    }
}
hwire metal2 [expr {[strip MBN 1] - 0.16}] [expr {[lindex [get MDN strips] end-1] + 0.16}] $y_nout 0.3

set out_columns [list [expr {$x_switch + 3.35}] [expr {$x_switch + 5.6}]]
foreach x $out_columns {
    vwire metal3 $x [expr {$y_nout - 0.165}] $y_pout 0.8
    via2_bar $x 0.7 $y_nout
}

# BUS and VUP columns, each from its PMOS bar to its NMOS bar
set bus_columns [list [expr {$x_switch + 1.0}] [expr {$x_switch + 2.2}]]
set vup_columns [list [expr {$x_switch + 4.5}]]
foreach x [concat $bus_columns $vup_columns] width {0.7 0.7 0.6} {
    vwire metal3 $x [expr {$y_nbar - 0.165}] [expr {$y_pbar + 0.165}] $width
    via2_bar $x [expr {$width - 0.1}] $y_pbar
    via2_bar $x [expr {$width - 0.1}] $y_nbar
}

# Supplies: a metal1 rail over the PMOS rings and one under the NMOS rings, each stepped
# out where the switches stand taller than the logic. A metal1 block beside the first
# switch joins the two heights. Each ring's metal1 side is filled out to its rail over the
# ring's whole width, so the sides of neighbouring rings of different heights merge
# instead of leaving slivers between them.

set x_left [expr {-[ring_half 0.15 1]}]
set x_right [expr {$cx_mup + [switch_half MUP]}]
set x_nright [expr {$cx_mdn + [switch_half MDN]}]
set logic_pmos {}
set logic_nmos {}
for {set i 0} {$i < $slice_count} {incr i} {
    lappend logic_pmos [lindex $slices [expr {9 * $i + 1}]]
    lappend logic_nmos [lindex $slices [expr {9 * $i + 5}]]
}
set logic_top [tcl::mathfunc::max {*}[lmap name $logic_pmos {ring_edge $name top}]]
set logic_bottom [tcl::mathfunc::min {*}[lmap name $logic_nmos {ring_edge $name bottom}]]
set switch_top [tcl::mathfunc::max {*}[lmap name {MBP MUP} {ring_edge $name top}]]
set switch_bottom [tcl::mathfunc::min {*}[lmap name {MBN MDN MUN} {ring_edge $name bottom}]]

set y_vdd_low [expr {$logic_top - 0.17}]
set y_vdd_switch [expr {$switch_top - 0.17}]
set y_vss_high [expr {$logic_bottom + 0.17}]
set y_vss_switch [expr {$switch_bottom + 0.17}]
set x_step [expr {$x_switch + 0.17}]
rect metal1 $x_left $y_vdd_low $x_step [expr {$y_vdd_low + 0.44}]
rect metal1 $x_switch $y_vdd_switch $x_right [expr {$y_vdd_switch + 0.44}]
rect metal1 [expr {$x_switch - 0.5}] $y_vdd_low $x_step [expr {$y_vdd_switch + 0.44}]
rect metal1 $x_left [expr {$y_vss_high - 0.44}] $x_step $y_vss_high
rect metal1 $x_switch [expr {$y_vss_switch - 0.44}] $x_nright $y_vss_switch
rect metal1 [expr {$x_switch - 0.5}] [expr {$y_vss_switch - 0.44}] $x_step $y_vss_high

foreach names [list $logic_pmos {MBP MUP}] y_rail [list $y_vdd_low $y_vdd_switch] {
    foreach name $names {
        set x [get $name cx]
        set half [get $name ring_x]
        rect metal1 [expr {$x - $half}] [expr {[ring_edge $name top] - 0.2}] [expr {$x + $half}] [expr {$y_rail + 0.1}]
    }
}
foreach names [list $logic_nmos {MBN MDN MUN}] y_rail [list $y_vss_high $y_vss_switch] {
    foreach name $names {
        set x [get $name cx]
        set half [get $name ring_x]
        rect metal1 [expr {$x - $half}] [expr {$y_rail - 0.1}] [expr {$x + $half}] [expr {[ring_edge $name bottom] + 0.2}]
    }
}

# One well under the PMOS row, taller over the switches
rect nwell [expr {$x_left - 0.18}] [expr {$y_pbot - 0.18}] [expr {$x_right + 0.18}] [expr {$logic_top + 0.18}]
rect nwell [expr {$x_switch - 0.18}] [expr {$y_pbot - 0.18}] [expr {$x_right + 0.18}] [expr {$switch_top + 0.18}]

# Contacts
paint_contacts

# Labels: ports in the schematic's order

proc track_pin {name index} {
    global track_of track_span
    pin $name metal2 [expr {[lindex [dict get $track_span $name] 0] + 0.1}] [dict get $track_of $name] $index
}

pin VDD metal1 0 [expr {$y_vdd_low + 0.22}] 1
pin VSS metal1 0 [expr {$y_vss_high - 0.22}] 2
pin BUS metal2 [lindex $bus_columns 0] $y_pbar 3
pin VUP metal2 [lindex $vup_columns end] $y_pbar 4
pin VLO metal2 [strip MDN 2] $y_nbar 5
track_pin SAMPLE 6
track_pin D 7
pin OUT metal3 [lindex $out_columns 1] $y_pout 8

select top cell
gds write $out_dir/dac_switch.gds
quit -noprompt
