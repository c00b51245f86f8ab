# TACET comparator layout from the kit's device generators, written by make layout

set out_dir build/layout
file mkdir $out_dir
source layout/common.tcl

# Helpers

proc column {x y1 y2} {
    vwire metal3 $x $y1 $y2 0.33
}

# Device placement
#
# The generator centres a device and its guard ring on the cell origin, and with both gate
# contacts drawn its geometry follows from w, l and nf. We keep those offsets here (taken
# from the generator's output) so that wires can land on the strips and pads:
#   source/drain strips, metal1 0.23 wide: x = cx + (k - nf/2)(l + 0.29), y = cy +- w/2
#   gate pads, metal1 0.23 high, one per finger: y = cy +- (w/2 + 0.275 nfet, 0.32 pfet)
#   guard ring outer edge: x = +-(nf(l + 0.29)/2 + 0.655), y = +-(w/2 + 0.87 nfet, 0.915 pfet)

proc device {name type w l nf cx cy {extra {}}} {
    global geometry
    place_device $name ${type}_01v8 $w $l $nf $cx $cy $extra

    set pitch [expr {$l + 0.29}]
    set pad [expr {$type eq "nfet" ? 0.275 : 0.32}]
    set ring_y [expr {$w / 2.0 + ($type eq "nfet" ? 0.87 : 0.915)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set geometry($name) [dict create cx $cx cy $cy w $w l $l \
        strips $strips gates $gates \
        pad_top [expr {$cy + $w / 2.0 + $pad}] pad_bottom [expr {$cy - $w / 2.0 - $pad}] \
        pad_half [expr {max(0.145, $l / 2.0 - 0.02)}] \
        ring_x [expr {$nf * $pitch / 2.0 + 0.655}] ring_y $ring_y]
}

# Metal1 stub from strip k sideways to a stack at x_stack
proc stub {name k x_stack} {
    set x [lindex [get $name strips] $k]
    set cy [get $name cy]
    if {$x_stack < $x} {
        hwire metal1 [expr {$x_stack - 0.16}] [expr {$x + 0.115}] $cy 0.26
    } else {
        hwire metal1 [expr {$x - 0.115}] [expr {$x_stack + 0.16}] $cy 0.26
    }
    stack $x_stack $cy h
}

# Gate pad of a one-finger device (top or bottom) to a stack just outside the pad.
# The via sits 0.045 away from the channel, so its metal1 only grows away from the strips.
proc gate_stack {name side} {
    set x [get $name cx]
    set half [get $name pad_half]
    if {$side eq "top"} {
        set y [expr {[get $name pad_top] + 0.045}]
        rect metal1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
    } else {
        set y [expr {[get $name pad_bottom] - 0.045}]
        rect metal1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
    }
    stack $x $y v
    return $y
}

# Ring side in metal1 (the generator's viagt or viagb), its centre line
proc ring_m1_y {name side} {
    if {$side eq "top"} {
        return [expr {[get $name cy] + [get $name ring_y] - 0.085}]
    }
    return [expr {[get $name cy] - [get $name ring_y] + 0.085}]
}

load comparator -silent
select top cell
edit

# Rows from the bottom: N1 input pair, N2 latch NMOS with the tail and output NMOS, P1 latch
# PMOS with the tail precharge and output PMOS, P2 precharge of XP XN LP LN. Tracks run in
# metal2, columns in metal3, one net a column, mirrored about x = 0.

# N1: input pair, D A B B A D
#
# Each half of MINP and MINN is two fingers of 2.75/0.4 sharing the drain, so a side's
# drain area is the schematic's. Rings abut on a 2.52 um pitch.

set y_n1 0.0
set n1_w 2.75
set n1_l 0.4
set n1_extra {viagt 100}
set n1_pitch 2.52
device DUML nfet $n1_w $n1_l 2 [expr {-2.5 * $n1_pitch}] $y_n1 $n1_extra
device MINP_L nfet $n1_w $n1_l 2 [expr {-1.5 * $n1_pitch}] $y_n1 $n1_extra
device MINN_L nfet $n1_w $n1_l 2 [expr {-0.5 * $n1_pitch}] $y_n1 $n1_extra
device MINN_R nfet $n1_w $n1_l 2 [expr {0.5 * $n1_pitch}] $y_n1 $n1_extra
device MINP_R nfet $n1_w $n1_l 2 [expr {1.5 * $n1_pitch}] $y_n1 $n1_extra
device DUMR nfet $n1_w $n1_l 2 [expr {2.5 * $n1_pitch}] $y_n1 $n1_extra

set n1_ring_y [get MINP_L ring_y]
set n1_edge [expr {2.5 * $n1_pitch + [get DUML ring_x]}]

# Ring top side in metal1 across the row (VSS)
set y_vss [ring_m1_y MINP_L top]
hwire metal1 [expr {-$n1_edge + 0.11}] [expr {$n1_edge - 0.11}] $y_vss 0.23

# Dummies: gate, source and drain shorted to the ring by one metal1 plate
foreach name {DUML DUMR} {
    set cx [get $name cx]
    rect metal1 [expr {$cx - 0.805}] [expr {$y_n1 - 1.795}] [expr {$cx + 0.805}] $y_vss
}

# Gate pads: INP at the bottom of MINP, INN at the top of MINN. The unused pair of pads
# of each half is bridged so that it meets metal1's minimum area.
set y_inn [expr {[get MINN_L pad_top] + 0.015}]
set y_inp [expr {[get MINP_L pad_bottom] - 0.015}]
foreach name {MINP_L MINP_R MINN_L MINN_R} {
    set cx [get $name cx]
    foreach side {top bottom} {
        set y [expr {$side eq "top" ? [get $name pad_top] + 0.015 : [get $name pad_bottom] - 0.015}]
        rect metal1 [expr {$cx - 0.525}] [expr {$y - 0.13}] [expr {$cx + 0.525}] [expr {$y + 0.13}]
    }
}
foreach name {MINN_L MINN_R} {
    foreach x [get $name gates] {
        via1 $x $y_inn h
    }
}
foreach name {MINP_L MINP_R} {
    foreach x [get $name gates] {
        via1 $x $y_inp h
    }
}

# INN runs as far as INP does, over MINP's unused pads, though its vias are on MINN alone.
# A short INN track gave XN twice the coupling to its gate track neighbour that XP had.
set x_in [expr {[lindex [get MINP_R gates] end] + 0.16}]
hwire metal2 [expr {-$x_in}] $x_in $y_inn 0.26
hwire metal2 [expr {-$x_in}] $x_in $y_inp 0.26

# Drains and tail on tracks over the pair, stacked INN, XP, TAIL, XN, INP, so that each
# side's drain and gate tracks mirror the other's about TAIL. XP and XN tracks are the
# same length, and their columns leave the row at x = -+4.85, where they meet the latch.
set y_tail 0.0
set y_xp 0.8
set y_xn -0.8
set x_xcol 4.85
foreach name {MINP_L MINP_R} {
    via1 [lindex [get $name strips] 1] $y_xp v
}
foreach name {MINN_L MINN_R} {
    via1 [lindex [get $name strips] 1] $y_xn v
}
foreach name {MINP_L MINP_R MINN_L MINN_R} {
    via1 [lindex [get $name strips] 0] $y_tail v
    via1 [lindex [get $name strips] 2] $y_tail v
}
hwire metal2 [expr {-$x_xcol - 0.185}] [expr {$x_xcol + 0.185}] $y_xp 0.26
hwire metal2 [expr {-$x_xcol - 0.185}] [expr {$x_xcol + 0.185}] $y_xn 0.26
set x_tail_end [expr {[lindex [get MINP_R strips] 2] + 0.16}]
hwire metal2 [expr {-$x_tail_end}] $x_tail_end $y_tail 0.26

# N2: output NMOS, latch NMOS, tail, mirrored about x = 0

set y_n2 4.615
device MNOP nfet 0.65 0.15 1 -6.775 $y_n2 {viagb 100}
device MLATNP nfet 1 0.3 1 -3.55 $y_n2 {viagb 100}
device MTAIL nfet 1 0.8 1 0 $y_n2 {viagb 100}
device MLATNN nfet 1 0.3 1 3.55 $y_n2 {viagb 100}
device MNON nfet 0.65 0.15 1 6.775 $y_n2 {viagb 100}

# Rings to the N1 ring in metal1 (VSS)
foreach name {MNOP MLATNP MTAIL MLATNN MNON} {
    vwire metal1 [get $name cx] [expr {$y_vss - 0.115}] [ring_m1_y $name bottom] 0.6
}

# P1: output PMOS, latch PMOS, tail precharge; P2: precharge of XP XN LP LN

set y_p1 8.63
set y_p2 12.71
device MPOP pfet 1.0 0.15 1 -6.775 $y_p1 {viagt 100}
device MLATPP pfet 1.5 0.15 1 -3.55 $y_p1 {viagt 100}
device MPRETAIL pfet 0.42 0.15 1 0 $y_p1 {viagt 100}
device MLATPN pfet 1.5 0.15 1 3.55 $y_p1 {viagt 100}
device MPON pfet 1.0 0.15 1 6.775 $y_p1 {viagt 100}
device MPREXP pfet 0.6 0.15 1 -3.625 $y_p2 {viagb 100}
device MPRELP pfet 0.6 0.15 1 -1.19 $y_p2 {viagb 100}
device MPRELN pfet 0.6 0.15 1 1.19 $y_p2 {viagb 100}
device MPREXN pfet 0.6 0.15 1 3.625 $y_p2 {viagb 100}

# One well under both PMOS rows
rect nwell -7.83 [expr {$y_p1 - 1.665 - 0.18}] 7.83 [expr {$y_p2 + [get MPREXP ring_y] + 0.18}]

# VDD bar between P1 and P2, strapped to every ring
set y_vdd 10.9
hwire metal1 -7.535 7.535 $y_vdd 0.6
foreach name {MPOP MLATPP MPRETAIL MLATPN MPON} {
    vwire metal1 [get $name cx] [ring_m1_y $name top] $y_vdd 0.6
}
foreach name {MPREXP MPRELP MPRELN MPREXN} {
    vwire metal1 [get $name cx] $y_vdd [ring_m1_y $name bottom] 0.6
}

# Sources to the rings: VSS for the output NMOS and the tail, VDD for every PMOS
tie_to_ring MNOP 0
tie_to_ring MNON 1
tie_to_ring MTAIL 1
foreach name {MPOP MLATPP MPREXN MPRELN} {
    tie_to_ring $name 0
}
foreach name {MPRETAIL MLATPN MPON MPREXP MPRELP} {
    tie_to_ring $name 1
}

# Unused gate pads
foreach name {MNOP MLATNP MLATNN MNON} {
    pad_fill $name bottom
}
foreach name {MPOP MLATPP MPRETAIL MLATPN MPON MPREXP MPRELP MPRELN MPREXN} {
    pad_fill $name top
}

# Columns, one net each. The left and right columns of a pair have the same length.
#   XP -4.85: N1 track, MLATNP source, MPREXP drain (XN mirrored)
#   LP -2.25: MLATNP drain, MLATPP drain, MPRELP drain (LN mirrored)
#   LN -3.55: gates of MLATNP and MLATPP (LP mirrored)
#   LP -6.775: gates of MNOP and MPOP (LN mirrored)
#   OUTP -5.55: drains of MNOP and MPOP (OUTN mirrored)
#   TAIL -1.55 (a twin at +1.55 for balance) and CLK 0: tail and its precharge

foreach sign {-1 1} {
    set left [expr {$sign < 0}]
    set xcol [expr {$sign * $x_xcol}]
    set x_lat [expr {$sign * 2.25}]
    set x_cross [expr {$sign * 3.55}]
    set x_inv [expr {$sign * 6.775}]
    set x_out [expr {$sign * 5.55}]
    set latn [expr {$left ? "MLATNP" : "MLATNN"}]
    set latp [expr {$left ? "MLATPP" : "MLATPN"}]
    set ninv [expr {$left ? "MNOP" : "MNON"}]
    set pinv [expr {$left ? "MPOP" : "MPON"}]
    set prex [expr {$left ? "MPREXP" : "MPREXN"}]
    set prel [expr {$left ? "MPRELP" : "MPRELN"}]
    set outer [expr {$left ? 0 : 1}]
    set inner [expr {$left ? 1 : 0}]

    # XP (XN): track, latch source, precharge drain
    via2 $xcol [expr {$left ? $y_xp : $y_xn}]
    stub $latn $outer $xcol
    stub $prex $outer $xcol
    column $xcol [expr {$y_xn - 0.165}] [expr {$y_p2 + 0.165}]

    # LP (LN): latch drains and precharge
    stub $latn $inner $x_lat
    stub $latp $inner $x_lat
    stub $prel $outer $x_lat
    column $x_lat [expr {$y_n2 - 0.165}] [expr {$y_p2 + 0.165}]

    # Cross-coupled gates
    set y1 [gate_stack $latn top]
    set y2 [gate_stack $latp bottom]
    column $x_cross [expr {$y1 - 0.165}] [expr {$y2 + 0.165}]

    # Output inverter: gates and drains
    set y1 [gate_stack $ninv top]
    set y2 [gate_stack $pinv bottom]
    column $x_inv [expr {$y1 - 0.165}] [expr {$y2 + 0.165}]
    stub $ninv $inner $x_out
    stub $pinv $inner $x_out
    column $x_out [expr {$y_n2 - 0.165}] [expr {$y_p1 + 0.165}]
}

# TAIL: N1 track, MTAIL drain, MPRETAIL drain. A second column on the right, tied to the
# track only, gives LN the same coupling to TAIL and the same shield from CLK as LP has.
# Without it the falling tail kicked LP alone, and the trip point on TOP moved by 3 mV.
# Both columns run on down over XN and INP, as they cross XP and INN on the way up.
set x_tail -1.55
stub MTAIL 0 $x_tail
stub MPRETAIL 0 $x_tail
foreach x [list $x_tail [expr {-$x_tail}]] {
    via2 $x $y_tail
    column $x [expr {$y_inp - 0.165}] [expr {$y_p1 + 0.165}]
}
stack [expr {-$x_tail}] $y_n2 h
stack [expr {-$x_tail}] $y_p1 h

# CLK: MTAIL and MPRETAIL gates, then a track between P1 and P2 for the precharge gates
set y_clk $y_vdd
set y1 [gate_stack MTAIL top]
set y2 [gate_stack MPRETAIL bottom]
via2 0 $y_clk
column 0 [expr {$y1 - 0.165}] [expr {$y_clk + 0.165}]
set x_clk_end [expr {[get MPREXN cx] + 0.16}]
hwire metal2 [expr {-$x_clk_end}] $x_clk_end $y_clk 0.26
foreach name {MPREXP MPRELP MPRELN MPREXN} {
    set x [get $name cx]
    set y [expr {[get $name pad_bottom] - 0.045}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    via1 $x $y v
    vwire metal2 $x $y_clk [expr {$y + 0.16}] 0.26
}

# Latch cross-coupling tracks between N2 and P1, mirror images of each other
set y_lp 6.2
set y_ln 6.7
hwire metal2 [expr {-6.775 - 0.185}] [expr {3.55 + 0.185}] $y_lp 0.26
hwire metal2 [expr {-3.55 - 0.185}] [expr {6.775 + 0.185}] $y_ln 0.26
foreach x {-6.775 -2.25 3.55} {
    via2 $x $y_lp
}
foreach x {6.775 2.25 -3.55} {
    via2 $x $y_ln
}

# Contacts
paint_contacts

# Labels: ports first, in the schematic's order, then the nets the benches probe

proc net_label {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

pin VDD metal1 0 $y_vdd 1
pin VSS metal1 0 $y_vss 2
pin INP metal2 0 $y_inp 3
pin INN metal2 0 $y_inn 4
pin CLK metal2 2.5 $y_clk 5
pin OUTP metal3 -5.55 6.6 6
pin OUTN metal3 5.55 6.6 7
net_label XP metal2 -2.0 $y_xp
net_label XN metal2 2.0 $y_xn
net_label TAIL metal2 0 $y_tail
net_label LP metal2 -1.0 $y_lp
net_label LN metal2 1.0 $y_ln

select top cell
gds write $out_dir/comparator.gds
quit -noprompt
