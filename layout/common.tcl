# Drawing helpers shared by the layout scripts, in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Ports in the schematic's order, labelled on metal in the top cell
proc pin {name layer x y index} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
}

# Contacts are painted last, over the metal drawn around them
set contacts {}

proc cut_box {layer x1 y1 x2 y2} {
    global contacts
    lappend contacts [list $layer $x1 $y1 $x2 $y2]
}

proc cut {layer x y half} {
    cut_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc paint_contacts {} {
    global contacts
    foreach item $contacts {
        lassign $item layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
    }
}

# via1 with its metal1 extended along dir (h or v), metal2 along x
proc via1 {x y dir} {
    if {$dir eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    cut via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cut via2 $x $y 0.14
}

proc stack {x y dir} {
    via1 $x $y $dir
    via2 $x $y
}

# One of the kit's transistors from Magic's generator, with its guard ring (guard 1), placed
# with its bounding box centred on (x, y) and named as in the schematic. The box is left on it.
proc place_device {name model w l nf x y extra} {
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 1
    foreach {key value} $extra {
        dict set params $key $value
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$params]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# A placed device's geometry, which each script's device procedure records: cx, cy, w,
# strips, pad_top, pad_bottom, pad_half and ring_x at least
proc get {name key} {
    global geometry
    return [dict get $geometry($name) $key]
}

proc strip {name k} {
    return [lindex [get $name strips] $k]
}

# Source or drain strip k to its own guard ring, in local interconnect
proc tie_to_ring {name k} {
    set x [strip $name $k]
    set cy [get $name cy]
    set half_w [expr {min(0.4, [get $name w] / 2.0 - 0.01)}]
    set ring_inner [expr {[get $name ring_x] - 0.17}]
    if {$x < [get $name cx]} {
        rect locali [expr {[get $name cx] - $ring_inner - 0.05}] [expr {$cy - $half_w}] [expr {$x + 0.05}] [expr {$cy + $half_w}]
    } else {
        rect locali [expr {$x - 0.05}] [expr {$cy - $half_w}] [expr {[get $name cx] + $ring_inner + 0.05}] [expr {$cy + $half_w}]
    }
}

# An unused gate pad of minimum width is under metal1's minimum area: grow it away from
# the channel
proc pad_fill {name side} {
    set x [get $name cx]
    set half [get $name pad_half]
    if {$side eq "top"} {
        set y [get $name pad_top]
        rect metal1 [expr {$x - $half}] [expr {$y - 0.115}] [expr {$x + $half}] [expr {$y + 0.175}]
    } else {
        set y [get $name pad_bottom]
        rect metal1 [expr {$x - $half}] [expr {$y - 0.175}] [expr {$x + $half}] [expr {$y + 0.115}]
    }
}
