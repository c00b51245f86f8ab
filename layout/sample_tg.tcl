# TACET sampling switch layout from the kit's device generators, written by make layout

set out_dir build/layout
file mkdir $out_dir
source layout/common.tcl

# Device placement
#
# The generator centres a device's bounding box (its ring and 0.18 um around it) on the
# cell origin. Offsets from its output, as in layout/comparator.tcl:
#   source/drain strips, metal1 0.23 wide: x = cx + (k - nf/2)(l + 0.29), y = cy +- w/2
#   gate pads, metal1 0.23 high: y = cy +- (w/2 + 0.275 nfet, 0.32 pfet)
#   guard ring outer edge: x = +-(nf(l + 0.29)/2 + 0.655), y = +-(w/2 + 0.87 nfet, 0.915 pfet)
# A device without its top gate contact loses that pad row, so its channel centre cy is
# found from the placed ring's bottom edge. Fingers shorter than 0.26 um get one gate
# contact each, bottom and top in turn from the left, on a pitch of 0.48 um.

proc device {name model w l nf x y {extra {}}} {
    global geometry
    place_device $name $model $w $l $nf $x $y $extra
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    set ring_bottom [expr {$y1 * $scale + 0.18}]
    set ring_top [expr {$y2 * $scale - 0.18}]

    set nfet [string match nfet* $model]
    set pitch [expr {$nf > 1 && $l < 0.26 ? 0.48 : $l + 0.29}]
    set pad [expr {$nfet ? 0.275 : 0.32}]
    set cy [expr {$ring_bottom + $w / 2.0 + ($nfet ? 0.87 : 0.915)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set geometry($name) [dict create cx $x cy $cy w $w l $l strips $strips gates $gates \
        pad_top [expr {$cy + $w / 2.0 + $pad}] pad_bottom [expr {$cy - $w / 2.0 - $pad}] \
        pad_half [expr {max(0.145, $l / 2.0 - 0.02)}] \
        ring_x [expr {$nf * $pitch / 2.0 + 0.655}] ring_top $ring_top ring_bottom $ring_bottom]
}

# Gate pad at x grown away from the channel to a via1 and via2 just outside it
proc gate_stack {name x side} {
    set half [get $name pad_half]
    if {$side eq "top"} {
        set y [expr {[get $name pad_top] + 0.045}]
    } else {
        set y [expr {[get $name pad_bottom] - 0.045}]
    }
    rect metal1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
    via1 $x $y v
    via2 $x $y
    return $y
}

# Gate pads of every finger on one side joined in metal1, grown away from the channel
proc pad_bar {name side} {
    set half [get $name pad_half]
    set x1 [expr {[lindex [get $name gates] 0] - $half}]
    set x2 [expr {[lindex [get $name gates] end] + $half}]
    if {$side eq "top"} {
        set y [get $name pad_top]
        rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.175}]
    } else {
        set y [get $name pad_bottom]
        rect metal1 $x1 [expr {$y - 0.175}] $x2 [expr {$y + 0.115}]
    }
    return $y
}

proc ring_m1_y {name side} {
    if {$side eq "top"} {
        return [expr {[get $name ring_top] - 0.085}]
    }
    return [expr {[get $name ring_bottom] + 0.085}]
}

load sample_tg -silent
select top cell
edit

# Placement
#
# MN and MP stand side by side on one centre line, the six-micron strips vertical. OUT
# takes the drains (MN's middle strip, MP's strips 1 and 3), so it has the smaller
# junctions, and one short metal2 track joins them. IN runs on a second track below.

set x_n 0.0
set x_p 3.62
set y_c 0.0
device MN nfet_01v8_lvt 6 0.15 2 $x_n $y_c {viagl 100}
device MP pfet_01v8_lvt 6 0.35 4 $x_p $y_c {viagt 100}

# OUT
set y_out [expr {$y_c + 1.0}]
set out_strips [list [strip MN 1] [strip MP 1] [strip MP 3]]
foreach x $out_strips {
    via1 $x $y_out v
}
hwire metal2 [expr {[lindex $out_strips 0] - 0.16}] [expr {[lindex $out_strips end] + 0.16}] $y_out 0.26

# IN
set y_in [expr {$y_c - 1.0}]
set in_strips [list [strip MN 0] [strip MN 2] [strip MP 0] [strip MP 2] [strip MP 4]]
foreach x $in_strips {
    via1 $x $y_in v
}
hwire metal2 [expr {[lindex $in_strips 0] - 0.16}] [expr {[lindex $in_strips end] + 0.16}] $y_in 0.26

# SAMPLE: MN's fingers have one gate contact each, the left one below and the right one
# above, so they are joined by a metal3 column over the device
set x_left [lindex [get MN gates] 0]
set x_right [lindex [get MN gates] 1]
set y_top [gate_stack MN $x_right top]
set y_bottom [gate_stack MN $x_left bottom]
vwire metal3 $x_right [expr {$y_bottom - 0.165}] [expr {$y_top + 0.165}] 0.33
hwire metal3 [expr {$x_left - 0.165}] [expr {$x_right + 0.165}] $y_bottom 0.33

# SAMPLE_B: MP's gate pads, both rows
set y_sample_b [pad_bar MP top]
pad_bar MP bottom

# Contacts
paint_contacts

# Ports, in the schematic's order

pin VDD metal1 $x_p [ring_m1_y MP top] 1
pin VSS metal1 [expr {$x_n - [get MN ring_x] + 0.085}] $y_c 2
pin IN metal2 [expr {($x_n + $x_p) / 2.0}] $y_in 3
pin OUT metal2 [expr {($x_n + $x_p) / 2.0}] $y_out 4
pin SAMPLE metal3 $x_right $y_c 5
pin SAMPLE_B metal1 $x_p [expr {$y_sample_b + 0.03}] 6

select top cell
gds write $out_dir/sample_tg.gds
quit -noprompt
