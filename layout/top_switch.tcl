# TACET top-plate reset switch layout from the kit's device generators, written by make layout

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
# found from the placed ring's bottom edge.

proc device {name model w l nf x y {extra {}}} {
    global geometry
    place_device $name $model $w $l $nf $x $y $extra
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    set ring_bottom [expr {$y1 * $scale + 0.18}]
    set ring_top [expr {$y2 * $scale - 0.18}]

    set nfet [string match nfet* $model]
    set pitch [expr {$l + 0.29}]
    set pad [expr {$nfet ? 0.275 : 0.32}]
    set cy [expr {$ring_bottom + $w / 2.0 + ($nfet ? 0.87 : 0.915)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set geometry($name) [dict create cx $x cy $cy w $w l $l strips $strips \
        pad_top [expr {$cy + $w / 2.0 + $pad}] pad_bottom [expr {$cy - $w / 2.0 - $pad}] \
        pad_half [expr {max(0.145, $l / 2.0 - 0.02)}] \
        ring_x [expr {$nf * $pitch / 2.0 + 0.655}] ring_top $ring_top ring_bottom $ring_bottom]
}

# Gate pad grown away from the channel to a via1 just outside it
proc gate_via {name side} {
    set x [get $name cx]
    set half [get $name pad_half]
    if {$side eq "top"} {
        set y [expr {[get $name pad_top] + 0.045}]
    } else {
        set y [expr {[get $name pad_bottom] - 0.045}]
    }
    rect metal1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
    via1 $x $y v
    return $y
}

proc ring_m1_y {name side} {
    if {$side eq "top"} {
        return [expr {[get $name ring_top] - 0.085}]
    }
    return [expr {[get $name ring_bottom] + 0.085}]
}

load top_switch -silent
select top cell
edit

# Placement
#
# The transmission gate is one row, MN left and MP right, with their TOP strips facing
# each other, so that TOP is the two strips and one short metal1 bar. The inverter sits
# below. MNST shares a ring side with MN. The PMOS rings differ in width, so they stand
# apart and are joined in local interconnect. MPST has no top gate contact, so that
# SAMPLE_TOP_B drops straight from MP's gate onto MPST's drain.

set x_n 0.0
set x_p 2.4
set y_tg 0.0
device MN nfet_01v8_lvt 2 0.15 1 $x_n $y_tg
device MP pfet_01v8_lvt 2 0.35 1 $x_p $y_tg {viagt 100}
device MNST nfet_01v8 0.42 0.15 1 $x_n [expr {$y_tg - 2.78}] {viagb 100}
device MPST pfet_01v8 0.84 0.15 1 [expr {$x_p + 0.22}] [expr {$y_tg - 3.37}] {topc 0}

# One well under both PMOS
set well_left [expr {$x_p - [get MP ring_x] - 0.18}]
set well_right [expr {[get MPST cx] + [get MPST ring_x] + 0.18}]
set well_bottom [expr {[get MPST ring_bottom] - 0.18}]
set well_top [expr {[get MP ring_top] + 0.18}]
rect nwell $well_left $well_bottom $well_right $well_top

# TOP: MN strip 1 to MP strip 0
set y_top [expr {$y_tg + 0.4}]
hwire metal1 [expr {[strip MN 1] - 0.115}] [expr {[strip MP 0] + 0.115}] $y_top 0.26

# VMID: MN strip 0 to MP strip 1 in metal2
set y_vmid [expr {$y_tg - 0.4}]
via1 [strip MN 0] $y_vmid v
via1 [strip MP 1] $y_vmid v
hwire metal2 [expr {[strip MN 0] - 0.16}] [expr {[strip MP 1] + 0.16}] $y_vmid 0.26

# Inverter sources to the rings, and MPST's ring to MP's
tie_to_ring MNST 0
tie_to_ring MPST 1
rect locali [expr {$x_p + 0.4}] [expr {[get MPST ring_top] - 0.17}] [expr {$x_p + 0.8}] [expr {[get MP ring_bottom] + 0.17}]

# SAMPLE_TOP_B: inverter drains, with a step in the gap between the substrate ring and the
# well, then up to MP's gate
set x_step 1.06
set y_drain_n [get MNST cy]
set y_drain_p [get MPST cy]
hwire metal1 [expr {[strip MNST 1] - 0.115}] [expr {$x_step + 0.13}] $y_drain_n 0.26
vwire metal1 $x_step [expr {$y_drain_p - 0.13}] [expr {$y_drain_n + 0.13}] 0.26
hwire metal1 [expr {$x_step - 0.13}] [expr {[strip MPST 0] + 0.115}] $y_drain_p 0.26
vwire metal1 [strip MPST 0] $y_drain_p [expr {[get MP pad_bottom] + 0.115}] 0.23

# SAMPLE_TOP: MN's gate down to MNST's, and MNST's to MPST's in metal2 below the inverter
set half [get MN pad_half]
rect metal1 [expr {$x_n - $half}] [expr {[get MNST pad_top] - 0.115}] [expr {$x_n + $half}] [expr {[get MN pad_bottom] + 0.115}]
set y_gate_n [gate_via MNST bottom]
set y_gate_p [gate_via MPST bottom]
vwire metal2 $x_n [expr {$y_gate_p - 0.13}] $y_gate_n 0.26
hwire metal2 [expr {$x_n - 0.13}] [expr {[get MPST cx] + 0.16}] $y_gate_p 0.26

# Unused gate pads
pad_fill MN top
pad_fill MP top

# Contacts
paint_contacts

# Ports, in the schematic's order

pin VDD metal1 $x_p [ring_m1_y MP top] 1
pin VSS metal1 $x_n [ring_m1_y MNST bottom] 2
pin TOP metal1 [expr {($x_n + $x_p) / 2.0}] $y_top 3
pin VMID metal2 [expr {($x_n + $x_p) / 2.0}] $y_vmid 4
pin SAMPLE_TOP metal2 1.3 $y_gate_p 5

select top cell
gds write $out_dir/top_switch.gds
quit -noprompt
