set prefix reference
source layout/draw.tcl
set out build/gds/reference.gds

# RESISTOR SIZES
# Lengths come from the schematic, so the cell files stay the one source.
array set resistor_w {}
array set resistor_l {}
foreach file {cells/refnet.spice cells/rref.spice} {
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^(XR\S+) .* w=(\S+) l=(\S+)} $line -> name w l]} {
            set resistor_w($name) $w
            set resistor_l($name) $l
        }
    }
    close $handle
}

# RESISTOR CELLS
# One cell per size, drawn by the kit's generator without a ring. Each end's contact lies
# 0.05 to 2.1 from the stripe's end, so a via sits 1.07 in.
array set resistor_cells {}
proc resistor {kind w l} {
    global resistor_cells
    set key $kind/$w/$l
    if {![info exists resistor_cells($key)]} {
        set cell ${::prefix}_r[array size resistor_cells]
        load $cell
        box values 0 0 0 0
        sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
            [list w $w l $l guard 0]]
        set resistor_cells($key) $cell
        load $::prefix
    }
    return $resistor_cells($key)
}

proc stripe_height {kind l} {
    if {$kind eq "res_generic_po"} {
        return [expr {$l + 4.3}]
    }
    return [expr {$l + 4.16}]
}

# a vertical stripe with its bottom at y0, returning its top
proc stripe {kind w l x y0} {
    set height [stripe_height $kind $l]
    place [resistor $kind $w $l] $x [expr {$y0 + $height / 2.0}]
    return [expr {$y0 + $height}]
}

# a stripe from the schematic, bottom on the row's base line
array set top {}
proc segment {name x} {
    global resistor_w resistor_l top
    set kind [expr {$resistor_w($name) == 4 ? "res_generic_po" : "res_high_po_5p73"}]
    set top($name) [stripe $kind $resistor_w($name) $resistor_l($name) $x 0]
}

# WIRING HELPERS
# Vertical runs are metal 2, horizontal tracks metal 3, and adjacent stripes join on metal 1.
proc riser {x y1 y2} {
    rect m2 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
}

proc track_line {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# a pin at (x, y) carried on metal 2 to a metal-3 line at height y_line
proc drop {x y y_line} {
    via1 $x $y
    riser $x $y $y_line
    via2 $x $y_line
}

# metal 1 across the facing contacts of two stripes, at the top or the bottom
proc bridge {x1 x2 half y1 y2} {
    rect m1 [expr {min($x1, $x2) - $half}] $y1 [expr {max($x1, $x2) + $half}] $y2
}

load reference

# MATCHED ROW
# One row of stripes with its centre at x = 0. The middle holds R_ref and R_S, both
# res_high_po w=5.73 at a 6.73 pitch: Rp1, four step columns of the p half, Rp2, the p half's
# other four, then the n half mirrored (four columns, Rn1, four columns, Rn2). R_ref and R_S
# therefore both have their centroid at x = 0 and alternate across the middle. The target
# window, res_generic_po w=4 at a 5.0 pitch, flanks it: the base's 24 unit segments, 12 a side
# from the middle outwards, then the taps alternating left and right (tap 1 left, tap 2 right),
# so every prefix of the string, and with it k at every code, stays centred within one stripe.
# Shorted dummies close both ends. Every step column is 30.56 tall: six short segments, or a
# long one and four short ones spaced out to the same height.
set pitch_high 6.73
set pitch_generic 5.0
proc middle_x {index} {
    return [expr {($index - 9.5) * $::pitch_high}]
}
proc slot_x {side slot} {
    return [expr {$side * (70.3 + ($slot - 1) * $::pitch_generic)}]
}

# R_ref
set rref_places {XRp1 0 XRp2 5 XRn1 14 XRn2 19}
foreach {name index} $rref_places {
    segment $name [middle_x $index]
    set x_of($name) [middle_x $index]
}

# Step columns in series order, each listed bottom to top; the order runs down the odd
# columns and up the even ones, so sp and vcm, and vcm and sn, meet at the top. The seventh
# column holds five segments and a shorted dummy at its bottom.
set column_height 30.56
set step_bottom_via 1.08
set step_top_via [expr {$column_height - 1.08}]
proc step_column {half column x} {
    global column_height resistor_l
    switch $column {
        1 {set indices {5 4 3 2 1}}
        7 {set indices {0 40 39 38 37 36}}
        8 {set indices {41 42 43 44 45}}
        default {
            set first [expr {($column - 2) * 6 + 6}]
            set indices {}
            for {set index $first} {$index < $first + 6} {incr index} {lappend indices $index}
            if {$column % 2} {set indices [lreverse $indices]}
        }
    }
    set lengths [lmap index $indices {expr {$index ? $resistor_l(XRstep_${half}$index) : $resistor_l(XRstep_p2)}}]
    set total 0
    foreach l $lengths {set total [expr {$total + [stripe_height res_high_po_5p73 $l]}]}
    set gaps [expr {[llength $lengths] - 1}]
    set gap [expr {floor(($column_height - $total) / $gaps * 200 + 1e-6) / 200.0}]
    set last_gap [grid [expr {$column_height - $total - ($gaps - 1) * $gap}]]

    set y 0
    foreach index $indices l $lengths position [lsearch -all $indices *] {
        set bottom $y
        set y [stripe res_high_po_5p73 5.73 $l $x $y]
        if {$index == 0} {
            rect m1 [expr {$x - 2.5}] [expr {$bottom + 0.6}] [expr {$x + 2.5}] [expr {$y - 0.6}]
        }
        if {$position < $gaps} {
            set next [expr {$y + ($position == $gaps - 1 ? $last_gap : $gap)}]
            rect m1 [expr {$x - 2.5}] [expr {$y - 1.0}] [expr {$x + 2.5}] [expr {$next + 1.0}]
            set y $next
        }
    }
}

set column_places {p 1 1 p 2 2 p 3 3 p 4 4 p 5 6 p 6 7 p 7 8 p 8 9
    n 1 10 n 2 11 n 3 12 n 4 13 n 5 15 n 6 16 n 7 17 n 8 18}
foreach {half column index} $column_places {
    step_column $half $column [middle_x $index]
    set column_x($half$column) [middle_x $index]
}

# joins between columns: metal 1 beside each other, metal 2 over Rp2 and Rn1
foreach half {p n} {
    foreach {first second} {1 2 3 4 5 6 7 8} {
        bridge $column_x($half$first) $column_x($half$second) 2.5 0.6 1.5
    }
    foreach {first second} {2 3 6 7} {
        bridge $column_x($half$first) $column_x($half$second) 2.5 \
            [expr {$column_height - 1.5}] [expr {$column_height - 0.6}]
    }
    via1 $column_x(${half}4) $step_top_via
    via1 $column_x(${half}5) $step_top_via
    strap $column_x(${half}4) $column_x(${half}5) $step_top_via
}
bridge $column_x(p8) $column_x(n1) 2.5 [expr {$column_height - 1.5}] [expr {$column_height - 0.6}]

# R_ref's joins: middle_p and middle_n under the row on metal 2, middle over it on metal 3
set rref_top_via [expr {$top(XRp1) - 1.08}]
foreach {first second} {XRp1 XRp2 XRn1 XRn2} {
    via1 $x_of($first) $step_bottom_via
    via1 $x_of($second) $step_bottom_via
    strap $x_of($first) $x_of($second) $step_bottom_via
}
foreach name {XRp2 XRn1} {
    via1 $x_of($name) $rref_top_via
    via2 $x_of($name) $rref_top_via
}
track_line $rref_top_via $x_of(XRp2) $x_of(XRn1)

# Target window: the base from tn outwards on the left and back inwards on the right, then
# the taps, each with tap k - 1 at its bottom.
set chain {}
for {set index 24} {$index >= 1} {incr index -1} {lappend chain XRbase$index}
for {set slot 1} {$slot <= 12} {incr slot} {
    set name [lindex $chain [expr {$slot - 1}]]
    set x_of($name) [slot_x -1 $slot]
    segment $name $x_of($name)
}
for {set slot 12} {$slot >= 1} {incr slot -1} {
    set name [lindex $chain [expr {24 - $slot}]]
    set x_of($name) [slot_x 1 $slot]
    segment $name $x_of($name)
}
for {set code 1} {$code <= 31} {incr code} {
    set side [expr {$code % 2 ? -1 : 1}]
    set slot [expr {12 + ($code + 1) / 2}]
    set x_of(XRtap$code) [slot_x $side $slot]
    segment XRtap$code $x_of(XRtap$code)
}

# base joins on metal 1, alternately at the bottom and the top
foreach {first last start} {0 11 0 12 23 1} {
    for {set index $first} {$index < $last} {incr index} {
        set a [lindex $chain $index]
        set b [lindex $chain [expr {$index + 1}]]
        if {($index - $first + $start) % 2 == 0} {
            bridge $x_of($a) $x_of($b) 1.8 0.6 1.5
        } else {
            set height [expr {min($top($a), $top($b))}]
            bridge $x_of($a) $x_of($b) 1.8 [expr {$height - 1.5}] [expr {$height - 0.6}]
        }
    }
}

# dummies, shorted and tied to vss at the guard ring
set dummy_l $resistor_l(XRtap31)
set dummy_height [stripe_height res_generic_po $dummy_l]
foreach {side slot} {-1 29 1 28 1 29} {
    set x [slot_x $side $slot]
    stripe res_generic_po 4 $dummy_l $x 0
    rect m1 [expr {$x - 1.8}] 0.6 [expr {$x + 1.8}] [expr {$dummy_height - 0.6}]
}
set row_right [expr {[slot_x 1 29] + 2.0}]
set row_left [expr {-$row_right}]

# CHANNEL
# One metal-3 track a node under the row: base12, where the base crosses, and the 32 taps,
# each reaching its switch below. A stripe's bottom pin drops 1.2 left of its centre and its
# top pin 1.2 right, over the stripe.
set channel_top -3.0
set pitch_track 0.8
array set track {}
set index 0
set nodes base12
for {set code 0} {$code < 32} {incr code} {lappend nodes tap$code}
foreach node $nodes {
    set track($node) [expr {$channel_top - $index * $pitch_track}]
    incr index
}
set channel_bottom [expr {$channel_top - ($index - 1) * $pitch_track}]
array set reach {}

proc bottom_pin {node name} {
    global x_of track reach
    set x [expr {$x_of($name) - 1.2}]
    drop $x 1.07 $track($node)
    lappend reach($node) $x
}
proc top_pin {node name} {
    global x_of track reach top
    set x [expr {$x_of($name) + 1.2}]
    drop $x [expr {$top($name) - 1.07}] $track($node)
    lappend reach($node) $x
}

top_pin base12 XRbase13
bottom_pin base12 XRbase12
bottom_pin tap0 XRbase1
for {set code 1} {$code <= 31} {incr code} {
    bottom_pin tap[expr {$code - 1}] XRtap$code
    top_pin tap$code XRtap$code
}

# SWITCH TREE
# Five levels of transmission gates under the channel, each level a band: the pfet row and
# the nfet row, each with its pair of metal-3 gate buses over it, and the metal-3 joins of
# the outputs below.
# A gate sits below the midpoint of the pair it selects from. Each level's trim inverter
# stands at the band's left end, and the rows' ring metal is their supply rail.
device switchn nfet_01v8_lvt 1 1 0.35
device switchp pfet_01v8_lvt 1 2 0.35
device inverten nfet_01v8 1 0.42 0.5
device invertep pfet_01v8 1 0.84 0.5

# The switches' bottom gate pads are left unused and are under metal 1's minimum area, so
# each is widened.
load reference_switchn
rect m1 -0.2 -0.89 0.2 -0.66
load reference_switchp
rect m1 -0.2 -1.435 0.2 -1.205
load reference

# a source strip taken down to its ring's rail
proc drop_rail {x y y_rail} {
    via1 $x $y
    riser $x $y $y_rail
    via1 $x $y_rail
}

set pitch_switch 2.6
set band_height 8.05
set tree_top [expr {$channel_bottom - 2.2}]
set x_inverter -46.0
set x_vdd -49.5
set ring_left [expr {$row_left - 2.0}]
set ring_right [expr {$row_right + 2.0}]
set vdd_rails {}

for {set level 0} {$level < 5} {incr level} {
    set y_p [expr {$tree_top - $level * $band_height}]
    set y_n [expr {$y_p - 4.0}]
    set y_join [expr {$y_n - 1.9}]
    array set bus [list trim_p [expr {$y_p + 1.32}] trimb_p [expr {$y_p + 0.52}] \
        trim_n [expr {$y_n + 0.775}] trimb_n [expr {$y_n - 0.025}]]
    set count [expr {32 >> $level}]
    set spacing [expr {$pitch_switch * (1 << $level)}]
    set x_first [expr {-15.5 * $pitch_switch + ((1 << $level) - 1) * $pitch_switch / 2.0}]
    set x_last [expr {$x_first + ($count - 1) * $spacing}]

    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$x_first + $index * $spacing}]
        place reference_switchp $x $y_p
        place reference_switchn $x $y_n

        # input from the tap's track or the level above, output down to the join
        set x_in [expr {$x - 0.32}]
        set x_out [expr {$x + 0.32}]
        if {$level == 0} {
            via2 $x_in $track(tap$index)
            lappend reach(tap$index) $x_in
            riser $x_in $track(tap$index) $y_n
        } else {
            via2 $x_in $last_join
            riser $x_in $last_join $y_n
        }
        via1 $x_in $y_p
        via1 $x_in $y_n
        via1 $x_out $y_p
        via1 $x_out $y_n
        riser $x_out $y_p $y_join
        via2 $x_out $y_join

        # gates beside the device: trim selects the odd input through the nfet
        set odd [expr {$index % 2}]
        set n_bus [expr {$odd ? $bus(trim_n) : $bus(trimb_n)}]
        set p_bus [expr {$odd ? $bus(trimb_p) : $bus(trim_p)}]
        set x_gate [expr {$x + 1.0}]
        rect m1 [expr {$x - 0.155}] [expr {$y_n + 0.66}] [expr {$x_gate + 0.16}] [expr {$y_n + 0.89}]
        drop $x_gate [expr {$y_n + 0.775}] $n_bus
        rect m1 [expr {$x - 0.155}] [expr {$y_p + 1.205}] [expr {$x_gate + 0.16}] [expr {$y_p + 1.435}]
        drop $x_gate [expr {$y_p + 1.32}] $p_bus
        if {$odd} {
            track_line $y_join [expr {$x_out - $spacing}] $x_out
        }
    }

    # trim inverter: nfet and pfet with their rings on the rows' rails
    set x $x_inverter
    set y_ip [expr {$y_p - 0.58}]
    set y_in [expr {$y_n - 0.29}]
    place reference_invertep $x $y_ip
    place reference_inverten $x $y_in
    set x_gate [expr {$x + 1.1}]
    rect m1 [expr {$x - 0.23}] [expr {$y_ip + 0.625}] [expr {$x_gate + 0.16}] [expr {$y_ip + 0.855}]
    rect m1 [expr {$x - 0.23}] [expr {$y_in + 0.37}] [expr {$x_gate + 0.16}] [expr {$y_in + 0.6}]
    via1 $x_gate [expr {$y_ip + 0.74}]
    via1 $x_gate [expr {$y_in + 0.485}]
    riser $x_gate [expr {$y_in + 0.485}] $bus(trim_p)
    via2 $x_gate $bus(trim_p)
    via2 $x_gate $bus(trim_n)
    set x_drain [expr {$x + 0.395}]
    via1 $x_drain $y_ip
    via1 $x_drain $y_in
    riser $x_drain $bus(trimb_p) $y_in
    via2 $x_drain $bus(trimb_p)
    via2 $x_drain $bus(trimb_n)
    set x_source [expr {$x - 0.395}]
    drop_rail $x_source $y_ip [expr {$y_p - 1.83}]
    drop_rail $x_source $y_in [expr {$y_n - 1.285}]

    # buses, rails and the pfet row's well
    foreach name {trim_p trimb_p trim_n trimb_n} {
        track_line $bus($name) $x_drain [expr {$x_last + 1.0}]
    }
    rect m1 [expr {$ring_left - 0.3}] [expr {$y_n - 1.4}] [expr {$x_last + 0.865}] [expr {$y_n - 1.17}]
    rect m1 [expr {$x_vdd - 0.2}] [expr {$y_p - 1.945}] [expr {$x_last + 0.865}] [expr {$y_p - 1.715}]
    via1 $x_vdd [expr {$y_p - 1.83}]
    lappend vdd_rails [expr {$y_p - 1.83}]
    rect nwell [expr {$x - 1.23}] [expr {$y_p - 2.095}] [expr {$x_last + 1.155}] [expr {$y_p + 2.095}]
    set trim_label($level) [list $x_gate $bus(trim_p)]
    set tree_bottom [expr {$y_n - 1.4}]
    set last_join $y_join
}
riser $x_vdd [lindex $vdd_rails 0] [lindex $vdd_rails end]

# tap tracks, now that every pin has its place
foreach node [array names reach] {
    set xs [lsort -real $reach($node)]
    track_line $track($node) [lindex $xs 0] [lindex $xs end]
}

# TOP OF THE ROW
# The res_high_po w=0.69 resistors lie across the row's top, one straight stripe each: the
# gap between tn and sp, the four below the step from sn to vss, and the string's top from
# tap 31 to the power-down switch. Their pins reach the row on metal-3 tracks.
set y_band 33.6
set pitch_band 2.0
array set top_track {tn 33.5 sp 34.3 sn 35.1}
set y_label 33.5

proc across {name x y} {
    global resistor_l
    set half [expr {[stripe_height res_high_po_0p69 $resistor_l($name)] / 2.0 - 1.08}]
    place [resistor res_high_po_0p69 0.69 $resistor_l($name)] $x $y 90
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}

# gap: tn from the base's first segment, sp from the first step column
lassign [across XRgap -63.75 $y_band] x_left x_right
set x_tn $x_of(XRbase24)
drop $x_tn [expr {$top(XRbase24) - 1.07}] $top_track(tn)
drop $x_left $y_band $top_track(tn)
track_line $top_track(tn) $x_left $x_tn
drop $column_x(p1) $step_top_via $top_track(sp)
drop $x_right $y_band $top_track(sp)
track_line $top_track(sp) $column_x(p1) $x_right

# below the step: four stripes in a serpentine, sn at the first's right end
set x_bottom 8.985
for {set index 1} {$index <= 4} {incr index} {
    set y [expr {$y_band + ($index - 1) * $pitch_band}]
    lassign [across XRbottom$index $x_bottom $y] x_bottom_left x_bottom_right
    if {$index < 4} {
        set x [expr {$index % 2 ? $x_bottom_left : $x_bottom_right}]
        rect m1 [expr {$x - 0.8}] $y [expr {$x + 0.8}] [expr {$y + $pitch_band}]
    }
}
drop $column_x(n8) $step_top_via $top_track(sn)
drop $x_bottom_right $y_band $top_track(sn)
track_line $top_track(sn) $x_bottom_right $column_x(n8)
set y_last [expr {$y_band + 3 * $pitch_band}]

# string's top, tap 31 straight up from its stripe
set x_tap31 $x_of(XRtap31)
set reach_top [expr {[stripe_height res_high_po_0p69 $resistor_l(XRtop)] / 2.0 - 1.08}]
lassign [across XRtop [expr {$x_tap31 + $reach_top}] $y_band] x_left x_head
via1 $x_tap31 [expr {$top(XRtap31) - 1.07}]
via1 $x_tap31 $y_band
riser $x_tap31 [expr {$top(XRtap31) - 1.07}] $y_band

# POWER-DOWN SWITCH
# pfet w=16 as four fingers of 4, in its own well on vref: strips vref head vref head vref at a
# 0.48 pitch. The generator puts the gate pads of alternate fingers at the top and the bottom;
# the two pairs meet on metal 3 beside the device.
device head pfet_01v8 4 4 0.15
load reference
set x_switch [expr {$x_head + 6.85}]
set y_switch [expr {$y_band + 1.0}]
place reference_head $x_switch $y_switch
set y_drain $y_band
set y_source [expr {$y_switch + 1.0}]
foreach k {1 3} {via1 [expr {$x_switch + ($k - 2) * 0.48}] $y_drain}
via1 $x_head $y_drain
strap $x_head [expr {$x_switch + 0.48}] $y_drain
foreach k {0 2 4} {via1 [expr {$x_switch + ($k - 2) * 0.48}] $y_source}
set x_vref [expr {$x_switch + 1.2}]
strap [expr {$x_switch - 0.96}] $x_vref $y_source
set y_well_tie [expr {$y_switch - 2.83}]
via1 $x_vref $y_well_tie
riser $x_vref $y_well_tie $y_source

set x_gates [expr {$x_switch - 1.55}]
foreach side {1 -1} {
    set y_pad [expr {$y_switch + $side * 2.32}]
    rect m1 [expr {$x_gates - 0.16}] [expr {$y_pad - 0.115}] [expr {$x_switch + 0.865}] [expr {$y_pad + 0.115}]
    via1 $x_gates $y_pad
    via2 $x_gates $y_pad
}
stub $x_gates [expr {$y_switch - 2.32}] [expr {$y_switch + 2.32}]
set y_pd [expr {$y_switch + 3.6}]
rect m1 [expr {$x_switch - 0.16}] [expr {$y_switch + 2.205}] [expr {$x_switch + 0.16}] $y_pd
via1 $x_switch $y_pd

# R_ref's ends and vcm up to their labels
foreach {net x y} [list op $x_of(XRp1) $rref_top_via on $x_of(XRn2) $rref_top_via vcm 0 $step_top_via] {
    via1 $x $y
    riser $x $y $y_label
    set label_at($net) [list $x $y_label]
}

# OUTER GUARD RING
# p+ taps around the block, the one substrate tie; the nfet rails, the dummies and the
# bottom of the string end on it.
set ring_width 0.6
set x1 [expr {$ring_left - $ring_width}]
set x2 [expr {$ring_right + $ring_width}]
set y1 [expr {$tree_bottom - 2.0}]
set y2 [expr {$y_last + 2.0}]
outer_ring $x1 $y1 $x2 $y2 $ring_width
rect m1 [expr {$x1 + 0.3}] 14.0 [slot_x -1 29] 15.0
rect m1 [slot_x 1 28] 14.0 [expr {$x2 - 0.3}] 15.0
rect m1 [expr {$x_bottom_right - 0.8}] $y_last [expr {$x_bottom_right + 0.8}] [expr {$y2 - 0.3}]

# PORTS
# in the schematic's port order, each on the metal it arrives on
set ports [list \
    vref m2 $x_vref $y_drain \
    trim0 m3 {*}$trim_label(0) trim1 m3 {*}$trim_label(1) trim2 m3 {*}$trim_label(2) \
    trim3 m3 {*}$trim_label(3) trim4 m3 {*}$trim_label(4) \
    pd m2 $x_switch $y_pd \
    vcm m2 {*}$label_at(vcm) \
    sp m3 $column_x(p1) $top_track(sp) \
    sn m3 $column_x(n8) $top_track(sn) \
    tp m3 0 $last_join \
    tn m3 $x_tn $top_track(tn) \
    op m2 {*}$label_at(op) \
    on m2 {*}$label_at(on) \
    vdd m2 $x_vdd [lindex $vdd_rails 0] \
    vss m1 [expr {$x1 + 0.3}] 0]
set index 1
foreach {net layer x y} $ports {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c $layer
    port make $index
    incr index
}

# OUTPUT
write_gds $out
