# Drawing primitives shared by the layout scripts, which source it from the project's root after
# setting prefix, the block's name. Lengths are in um, on the 5 nm grid.

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a tap strip: diffusion, contacts, local interconnect and metal 1
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# metal 2 as tall as the via pads, so that no notch is left beside them
proc strap {x1 x2 y} {
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stub {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# the top cell into GDS, then leave Magic
proc write_gds {out} {
    file mkdir [file dirname $out]
    select top cell
    gds write $out
    quit -noprompt
}

# p+ taps around the block, its one substrate tie
proc outer_ring {x1 y1 x2 y2 width} {
    tap psd psc $x1 $y1 $x2 [expr {$y1 + $width}]
    tap psd psc $x1 [expr {$y2 - $width}] $x2 $y2
    tap psd psc $x1 $y1 [expr {$x1 + $width}] $y2
    tap psd psc [expr {$x2 - $width}] $y1 $x2 $y2
}

proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
    }
}

# DEVICES
# The kit's generators, one cell per size named after the block (prefix), each with its own guard
# ring. The ring's bottom side carries metal 1, which is where the body is tied.
array set devices {}
proc device {name kind nf w l} {
    global devices
    load ${::prefix}_$name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf $nf guard 1 viagb 100]]
    sky130::sky130_fd_pr__${kind}_draw $parameters
    set devices($name) [list $kind $nf $w $l]
}

# strip k of a device centred at x
proc strip {name x k} {
    global devices
    lassign $devices($name) kind nf w l
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# top gate pad of a device centred at y: bottom and top edge
proc pad {name y} {
    global devices
    lassign $devices($name) kind nf w l
    if {[string match nfet* $kind]} {
        return [list [expr {$y + $w / 2.0 + 0.16}] [expr {$y + $w / 2.0 + 0.39}]]
    }
    return [list [expr {$y + $w / 2.0 + 0.205}] [expr {$y + $w / 2.0 + 0.435}]]
}

# half height over the guard ring
proc extent {name} {
    lassign $::devices($name) kind nf w l
    if {[string match nfet* $kind]} {
        return [expr {$w / 2.0 + 0.995}]
    }
    return [expr {$w / 2.0 + 1.095}]
}

# centre of the guard ring's bottom metal
proc ring {name y} {
    lassign $::devices($name) kind
    if {[string match nfet* $kind]} {
        return [expr {$y - [extent $name] + 0.21}]
    }
    return [expr {$y - [extent $name] + 0.265}]
}

# a gate pad joined across fingers, carried up on metal 1 to a via at height y_via
proc gate {name x y x_via y_via} {
    lassign [pad $name $y] bottom top
    set first [strip $name $x 0]
    set last [strip $name $x [lindex $::devices($name) 1]]
    rect m1 [expr {$first + 0.15}] $bottom [expr {$last - 0.15}] $top
    rect m1 [expr {$x_via - 0.15}] $bottom [expr {$x_via + 0.15}] $y_via
    via1 $x_via $y_via
}

# one finger's pad alone (fingers with their own gates)
proc finger_gate {name x y finger x_via y_via} {
    lassign [pad $name $y] bottom top
    set left [strip $name $x $finger]
    set right [strip $name $x [expr {$finger + 1}]]
    rect m1 [expr {$left + 0.15}] $bottom [expr {$right - 0.15}] $top
    rect m1 [expr {$x_via - 0.15}] $bottom [expr {$x_via + 0.15}] $y_via
    via1 $x_via $y_via
}

# ROW BLOCKS
# Shared by the blocks drawn as rows under a channel of metal-2 tracks (bias, buffer, vcmbuf),
# whose scripts set track(NET), y_outer (the outer guard ring) and y_bus (the vdd bus).

# half width over the guard ring
proc breadth {name} {
    lassign $::devices($name) kind nf w l
    if {[string match nfet* $kind]} {
        return [expr {$nf / 2.0 * ($l + 0.29) + 0.78}]
    }
    return [expr {$nf / 2.0 * ($l + 0.29) + 0.835}]
}

proc rise {net x y} {
    global track
    via2 $x $y
    stub $x $y $track($net)
    via2 $x $track($net)
}

proc strips_pin {net name x strips y x_stub} {
    set xs [list $x_stub]
    foreach k $strips {
        set xk [strip $name $x $k]
        via1 $xk $y
        lappend xs $xk
    }
    strap [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    rise $net $x_stub $y
}

# nfet ring on the substrate: metal 1 down to the outer guard ring
proc ring_to_vss {name x} {
    set y [ring $name 0]
    rect m1 [expr {$x - 0.15}] $::y_outer [expr {$x + 0.15}] [expr {$y + 0.1}]
}

# pfet ring at vdd: metal 2 down to the vdd bus
proc ring_to_vdd {name x} {
    set y [ring $name 0]
    via1 $x $y
    rect m2 [expr {$x - 0.2}] $::y_bus [expr {$x + 0.2}] $y
}
