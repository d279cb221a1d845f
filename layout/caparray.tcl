# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/caparray.tcl
# Writes build/gds/caparray.gds. Lengths are in um.

set out build/gds/caparray.gds
set prefix caparray
source layout/draw.tcl

# PLATES
# One cell per plate size, each with its bottom plate brought up to a metal-4 strip on its right.
# The top plate is contacted over a fifth of its area. Magic's extraction counts the metal 4 over
# the plate against metal 3, which the plate shields, and full contact cover adds 4.4 % to a unit.
array set plates {
    c2 {31 26.84} c1 {31 25.98} bank2 {31 33.3} bank1 {31 35.12} unit {31 31} lowpass {29 29}
}
foreach {size dimensions} [array get plates] {
    lassign $dimensions w l
    load caparray_$size
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l ccov 20]]
}

# plate code: size, top net, bottom net
array set kinds {
    A {c2 c2p vss}      B {c2 c2n vss}
    a {c1 lpp vss}      b {c1 lpn vss}
    P {bank2 bpp swc2p} N {bank2 bpn swc2n}
    p {bank1 lpp swc1p} n {bank1 lpn swc1n}
    O {unit op vss}     Q {unit on vss}
    D {unit vss vss}    G {lowpass vgf vss}
}

load caparray

# ARRAY
# The inner 4 x 5 plates are C2 (A, B), C1 (a, b) and the FSEL bank (P, N, p, n). Each C2 and bank
# group is point-symmetric about the array's centre, so its centroid is the centre; C1 and its bank
# unit, one plate a side, sit beside the centre as mirrored pairs, so p and n see opposite gradients
# and the differential C2/C1 keeps none to first order. Each bank group sits beside the units it
# doubles. The ring holds the replica's twelve units (O, Q), mirrored the same way, the low-pass
# plates (G) at three corners and dummies (D), so every inner plate has the same neighbours.
set rows {
    {G O Q O Q O G}
    {D A P B N A D}
    {O B P a p N D}
    {D N n b P B Q}
    {D A N B P A D}
    {D Q O Q O Q G}
}
set pitch_x 34.5
set plate_zone 37.3
set pitch_track 1.6
set columns [llength [lindex $rows 0]]
set array_width [expr {$columns * $pitch_x}]

# spines on metal 4, p side on the left and n side on the right, outermost last
set left_nets {vss c2p bpp lpp op swc2p swc1p}
set right_nets {vss c2n bpn lpn on swc2n swc1n vgf}
array set spine {}
set index 0
foreach net $left_nets {
    set spine(L,$net) [expr {-2.0 - $index * 2.5}]
    incr index
}
set index 0
foreach net $right_nets {
    set spine(R,$net) [expr {$array_width + 2.0 + $index * 2.5}]
    incr index
}
array set reach {}

# The switches' lines carry the bank's current, so they are wide; the signal nets are narrow, to
# keep their wiring's share of C2 and C1 small.
proc half_width {net} {
    return [expr {$net in {vss swc2p swc2n swc1p swc1n} ? 0.4 : 0.25}]
}

proc spine_of {net} {
    global spine
    if {[info exists spine(L,$net)]} {return L}
    return R
}

# a metal-3 track from x to its net's spine (vss: from spine to spine), with a via onto each
proc track {net y x} {
    global spine reach
    if {$net eq "vss"} {
        rect m3 [expr {$spine(L,vss) - 0.4}] [expr {$y - 0.4}] [expr {$spine(R,vss) + 0.4}] [expr {$y + 0.4}]
        foreach side {L R} {
            via3 $spine($side,vss) $y
            lappend reach($side,vss) $y
        }
        return
    }
    set side [spine_of $net]
    set xs $spine($side,$net)
    set h [half_width $net]
    rect m3 [expr {min($x, $xs) - 0.4}] [expr {$y - $h}] [expr {max($x, $xs) + 0.4}] [expr {$y + $h}]
    via3 $xs $y
    lappend reach($side,$net) $y
}

# rows from the top down, each with its channel of tracks below it
set y 0.0
set row_centres {}
set channels {}
foreach row $rows {
    set nets {}
    foreach code $row {
        lassign $kinds($code) size top bottom
        foreach net [list $top $bottom] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set centre [expr {$y - $plate_zone / 2}]
    lappend row_centres $centre
    lappend channels $nets
    set y [expr {$centre - $plate_zone / 2 - 2.8 - [llength $nets] * $pitch_track}]
}
set array_bottom $y

set row_index 0
foreach row $rows {
    set centre [lindex $row_centres $row_index]
    set nets [lindex $channels $row_index]
    array unset track_y
    set index 0
    foreach net $nets {
        set track_y($net) [expr {$centre - $plate_zone / 2 - 1.8 - $index * $pitch_track}]
        incr index
    }
    array unset span
    set column 0
    foreach code $row {
        lassign $kinds($code) size top bottom
        lassign $plates($size) w l
        set x [expr {($column + 0.5) * $pitch_x}]
        place caparray_$size $x $centre

        # top plate stub under the contacted strip, bottom plate strip on its right, both down to the tracks
        set x_top [expr {$x - 0.73}]
        set x_bottom [expr {$x + $w / 2.0 + 0.67}]
        rect m4 [expr {$x_top - 0.3}] $track_y($top) [expr {$x_top + 0.3}] [expr {$centre - $l / 2.0 + 0.5}]
        via3 $x_top $track_y($top)
        rect m4 [expr {$x_bottom - 0.24}] $track_y($bottom) [expr {$x_bottom + 0.24}] [expr {$centre - $l / 2.0}]
        via3 $x_bottom $track_y($bottom)
        lappend span($top) $x_top
        lappend span($bottom) $x_bottom
        incr column
    }
    foreach net $nets {
        set xs [lsort -real $span($net)]
        set far [expr {[spine_of $net] eq "L" ? [lindex $xs end] : [lindex $xs 0]}]
        track $net $track_y($net) $far
    }
    incr row_index
}

# DEVICES BELOW THE ARRAY
# Lead resistors beyond the outer spines, the bank switches under the first and last columns, the
# FSEL inverters in the middle. The switches are single fingers, so every gate pad is on one side.
load caparray_lead
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_5p73_draw [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] {w 5.73 l 6.6 viagb 100}]
load caparray_leg
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {w 0.69 l 265.33 viagb 100}]
device switch nfet_01v8 1 6 0.15
device logicn nfet_01v8 1 0.42 0.5
device logicp pfet_01v8 1 0.84 0.5
load caparray

# m2 from (x, y) to a spine, with the vias onto it
proc spine_pin {net x y} {
    global spine reach
    set side [spine_of $net]
    set xs $spine($side,$net)
    strap $x $xs $y
    via2 $xs $y
    via3 $xs $y
    rect m3 [expr {$xs - 0.25}] [expr {$y - 0.25}] [expr {$xs + 0.25}] [expr {$y + 0.25}]
    lappend reach($side,$net) $y
}

set y_devices [expr {$array_bottom - 10.0}]
set y_gates [expr {$y_devices + 4.4}]
set y_drain [expr {$y_devices + 1.5}]
set y_source [expr {$y_devices - 1.5}]
set y_ring [expr {$y_devices - 3.785}]

# lead resistors: top end on C2, bottom end on BP
foreach {side top bottom} {L c2p bpp R c2n bpn} {
    set x [expr {$side eq "L" ? $spine(L,swc1p) - 6.0 : $spine(R,vgf) + 6.0}]
    place caparray_lead $x $y_devices
    via1 $x [expr {$y_devices + 4.3}]
    spine_pin $top $x [expr {$y_devices + 4.3}]
    via1 $x [expr {$y_devices - 4.3}]
    spine_pin $bottom $x [expr {$y_devices - 4.3}]
    via1 $x [expr {$y_devices - 5.945}]
    spine_pin vss $x [expr {$y_devices - 5.945}]
}

# bank switches: four fingers on the C2 bank, one on the C1 bank, a side
set pitch_switch 2.6
foreach {side start direction} [list L 4.0 1 R [expr {$array_width - 4.0}] -1] {
    set index 0
    foreach net {swc2 swc2 swc2 swc2 swc1} {
        set node ${net}[expr {$side eq "L" ? "p" : "n"}]
        set x [expr {$start + $direction * $index * $pitch_switch}]
        place caparray_switch $x $y_devices
        via1 [expr {$x + 0.22}] $y_drain
        via1 [expr {$x - 0.22}] $y_source
        via1 [expr {$x + 0.5}] $y_ring
        rect m1 [expr {$x - 0.145}] [expr {$y_devices + 3.16}] [expr {$x + 0.145}] $y_gates
        rect m1 [expr {$x - 0.145}] [expr {$y_devices - 3.5}] [expr {$x + 0.145}] [expr {$y_devices - 3.14}]
        via1 $x $y_gates
        lappend drains($node) [expr {$x + 0.22}]
        lappend sources($side) [expr {$x - 0.22}] [expr {$x + 0.5}]
        incr index
    }
}
foreach node {swc2p swc1p swc2n swc1n} {
    set xs [lsort -real $drains($node)]
    set y [expr {[string match swc2* $node] ? $y_drain : $y_drain + 0.8}]
    if {[string match swc1* $node]} {
        foreach x $xs {
            rect m1 [expr {$x - 0.115}] $y_drain [expr {$x + 0.115}] $y
            via1 $x $y
        }
    }
    set x_near [expr {[spine_of $node] eq "L" ? [lindex $xs 0] : [lindex $xs end]}]
    spine_pin $node $x_near $y
    strap [lindex $xs 0] [lindex $xs end] $y
}
foreach side {L R} {
    set xs [lsort -real $sources($side)]
    strap [lindex $xs 0] [lindex $xs end] $y_source
    strap [lindex $xs 0] [lindex $xs end] $y_ring
    set x_end [expr {$side eq "L" ? [lindex $xs 0] : [lindex $xs end]}]
    rect m2 [expr {$x_end - 0.2}] $y_ring [expr {$x_end + 0.2}] $y_source
    spine_pin vss $x_end $y_ring
}

# FSEL inverters: fsel to fselb, fselb to on_bank, each nfet beside its pfet
set x1 [expr {$array_width / 2 - 5.0}]
set x2 [expr {$x1 + 6.5}]
set y $y_devices
set y_gate [expr {$y + 2.1}]
foreach x [list $x1 $x2] {
    set xp [expr {$x + 3.0}]
    place caparray_logicn $x $y
    place caparray_logicp $xp $y
    foreach {name xd} [list logicn $x logicp $xp] {
        gate $name $xd $y $xd $y_gate
        rect m1 [expr {$xd - 0.245}] [lindex [pad $name $y] 0] [expr {$xd + 0.245}] $y_gate
    }
    strap $x $xp $y_gate

    # vss on the nfet's left strip and ring, vdd on the pfet's right strip and ring
    via1 [expr {$x - 0.395}] $y
    via1 $x [ring logicn $y]
    rect m2 [expr {$x - 0.595}] [ring logicn $y] [expr {$x - 0.195}] $y
    strap [expr {$x - 0.395}] $x [ring logicn $y]
    rect m2 [expr {$x - 0.2}] $y_ring [expr {$x + 0.2}] [ring logicn $y]
    via1 [expr {$xp + 0.395}] [expr {$y - 0.3}]
    via1 $xp [ring logicp $y]
    strap $xp [expr {$xp + 0.395}] [ring logicp $y]
    rect m2 [expr {$xp + 0.195}] [ring logicp $y] [expr {$xp + 0.595}] [expr {$y - 0.3}]
    via2 $xp [ring logicp $y]
    stub $xp [ring logicp $y] [expr {$y - 2.2}]

    # output on the nfet's right strip and the pfet's left strip
    via1 [expr {$x + 0.395}] $y
    via1 [expr {$xp - 0.395}] [expr {$y + 0.25}]
}
rect m3 [expr {$x1 + 3.0 - 0.2}] [expr {$y - 2.4}] [expr {$x2 + 3.0 + 0.2}] [expr {$y - 2.0}]

# fselb from the first output up to the second input, on_bank from the second output up to the gates
set x_turn [expr {$x1 + 4.85}]
strap [expr {$x1 + 0.395}] $x_turn [expr {$y + 0.25}]
rect m2 [expr {$x_turn - 0.2}] [expr {$y + 0.25}] [expr {$x_turn + 0.2}] $y_gate
strap $x_turn $x2 $y_gate
set x_turn [expr {$x2 + 4.6}]
strap [expr {$x2 + 0.395}] $x_turn [expr {$y + 0.25}]
rect m2 [expr {$x_turn - 0.2}] [expr {$y + 0.25}] [expr {$x_turn + 0.2}] $y_gates
strap 4.0 [expr {$array_width - 4.0}] $y_gates

# the switches' vss lines joined under the inverters
strap 4.0 [expr {$array_width - 4.0}] $y_ring

# TAIL LOW-PASS
# Two legs beyond the right spines, joined at the head: vgf at the first leg's foot, vg at the second's.
set leg_half 135.52
set x_leg1 [expr {$spine(R,vgf) + 12.0}]
set x_leg2 [expr {$x_leg1 + 3.0}]
set y_leg [expr {$y_devices - 12.0 + $leg_half}]
place caparray_leg $x_leg1 $y_leg
place caparray_leg $x_leg2 $y_leg
set y_head [expr {$y_leg + 133.66}]
rect m1 [expr {$x_leg1 - 0.295}] [expr {$y_head - 0.5}] [expr {$x_leg2 + 0.295}] [expr {$y_head + 0.5}]
set y_foot [expr {$y_leg - 133.66}]
via1 $x_leg1 $y_foot
spine_pin vgf $x_leg1 $y_foot
via1 $x_leg2 $y_foot
strap $x_leg2 [expr {$x_leg2 + 2.0}] $y_foot
set y_leg_ring [expr {$y_leg - 135.31}]
via1 $x_leg1 $y_leg_ring
via1 $x_leg2 $y_leg_ring
spine_pin vss $x_leg2 $y_leg_ring

# SPINES
foreach key [array names reach] {
    lassign [split $key ,] side net
    set ys [lsort -real $reach($key)]
    set x $spine($side,$net)
    set h [expr {[half_width $net] + 0.1}]
    rect m4 [expr {$x - $h}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + $h}] [expr {[lindex $ys end] + 0.5}]
}

# OUTER GUARD RING
# p+ taps around the block, the one substrate tie, joined to the left vss spine
set ring_width 0.6
set x_ring1 [expr {$spine(L,swc1p) - 6.0 - 3.64 - 2.0 - $ring_width}]
set x_ring2 [expr {$x_leg2 + 1.12 + 4.0 + $ring_width}]
set y_ring1 [expr {$y_devices - 12.0 - 2.0 - $ring_width}]
set y_ring2 [expr {2.0 + $ring_width}]
outer_ring $x_ring1 $y_ring1 $x_ring2 $y_ring2 $ring_width
set x [expr {$x_ring1 + $ring_width / 2}]
via1 $x [expr {$y_devices - 5.945}]
strap $x [expr {$spine(L,swc1p) - 6.0}] [expr {$y_devices - 5.945}]

# PORTS
# in the schematic's order: the array's nets at the foot of their spines, the rest on their wires
set index 1
foreach net {bpp bpn lpp lpn op on vg vgf fsel vdd vss} {
    switch $net {
        vg {
            set x [expr {$x_leg2 + 1.6}]
            box values [grid [expr {$x - 0.2}]]um [grid [expr {$y_foot - 0.2}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y_foot + 0.2}]]um
            label $net c m2
        }
        fsel {
            box values [grid [expr {$x1 + 1.3}]]um [grid [expr {$y_gate - 0.2}]]um [grid [expr {$x1 + 1.7}]]um [grid [expr {$y_gate + 0.2}]]um
            label $net c m2
        }
        vdd {
            box values [grid [expr {$x1 + 4.0}]]um [grid [expr {$y - 2.4}]]um [grid [expr {$x1 + 4.4}]]um [grid [expr {$y - 2.0}]]um
            label $net c m3
        }
        default {
            set side [spine_of $net]
            set x $spine($side,$net)
            set y_label [lindex [lsort -real $reach($side,$net)] 0]
            box values [grid [expr {$x - 0.4}]]um [grid [expr {$y_label - 0.4}]]um [grid [expr {$x + 0.4}]]um [grid [expr {$y_label + 0.4}]]um
            label $net c m4
        }
    }
    port make $index
    incr index
}

# OUTPUT
write_gds $out
