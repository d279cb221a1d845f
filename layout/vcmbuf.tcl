set prefix vcmbuf
source layout/draw.tcl
set out build/gds/vcmbuf.gds

# DEVICES
device tail nfet_01v8 1 0.8 2
device sinkq nfet_01v8 1 0.42 2
device sink nfet_01v8 1 1.2 2
device pair nfet_01v8_lvt 8 4 4       ;# xinp and xinn, four fingers each
device unit pfet_01v8 1 1 0.5         ;# diode, mirror, quiet, drives and a dummy

# res_high_po from the generator, without its own ring: nx strips side by side, each with its heads
proc resistor {name kind w l {nx 1}} {
    load ${::prefix}_$name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nx $nx guard 0]]
}
set segment_length 42.13
set segments 10
set segment_pitch 0.83
resistor load res_high_po_0p35 0.35 $segment_length $segments
set zero_length 18
resistor zero res_high_po_1p41 1.41 $zero_length

load vcmbuf_hold
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 29 l 29}]

# ROUTING HELPERS
# Every device hangs from the channel of metal-2 tracks above the row. A pin is a via stack on a
# strip, head or gate riser, carried up on metal 3 to its net's track. Rings go down: nfet rings
# on metal 1 to the outer guard ring (vss), pfet rings on metal 2 to the vdd bus under the row.

proc strip_pin {net name x k y} {
    set xk [strip $name $x $k]
    via1 $xk $y
    rise $net $xk $y
}

# top pads of fingers first to last joined into a bar that reaches x_via, and a riser to a via
# at y_via
proc pads {name x first last x_via y_via} {
    lassign [pad $name 0] bottom top
    set left [expr {[strip $name $x $first] + 0.15}]
    set right [expr {[strip $name $x [expr {$last + 1}]] - 0.15}]
    rect m1 [expr {min($left, $x_via - 0.15)}] $bottom [expr {max($right, $x_via + 0.15)}] $top
    rect m1 [expr {$x_via - 0.15}] $bottom [expr {$x_via + 0.15}] $y_via
    via1 $x_via $y_via
}

proc gate_pin {net name x x_via} {
    set y_via [expr {[lindex [pad $name 0] 1] + 0.45}]
    pads $name $x 0 [expr {[lindex $::devices($name) 1] - 1}] $x_via $y_via
    rise $net $x_via $y_via
}

proc put {name {half ""} {y 0}} {
    global cursor gap
    if {$half eq ""} {set half [breadth $name]}
    set x [expr {$cursor + $half}]
    place ${::prefix}_$name $x $y
    set cursor [expr {$x + $half + $gap}]
    return $x
}

# CHANNEL
set tracks {vss vdd nbias in out tail first diode quiet hold}
set channel_base 6.0
set pitch_track 0.8
array set track {}
set index 0
foreach net $tracks {
    set track($net) [expr {$channel_base + $index * $pitch_track}]
    incr index
}
set channel_top [expr {$channel_base + $index * $pitch_track}]
set y_bus -45.0
set y_outer -46.5
set gap 1.5
set cursor 0.0

load vcmbuf

# TAIL AND QUIET SINKS
foreach {name drain} {tail tail sinkq quiet} {
    set x [put $name]
    strip_pin $drain $name $x 0 0
    strip_pin vss $name $x 1 0
    gate_pin nbias $name $x $x
    ring_to_vss $name $x
}

# INPUT PAIR
# Common centroid, 16 um a side in four 4 um fingers: xinp on fingers 0, 1, 6 and 7 (drain
# strips 1 and 7), xinn on fingers 2 to 5 (drain strips 3 and 5). The two outer gate bars meet
# on metal 2 above the inner one's riser.
set x [put pair]
strips_pin tail pair $x {0 2 4 6 8} -1.0 [strip pair $x 0]
strips_pin first pair $x {1 7} 0.0 [strip pair $x 1]
strips_pin diode pair $x {3 5} 1.0 [strip pair $x 3]
set y_in [expr {[lindex [pad pair 0] 1] + 0.45}]
set y_out [expr {$y_in + 0.8}]
set x_in_left [expr {[strip pair $x 0] + 2.145}]
set x_in_right [expr {[strip pair $x 7] + 2.145}]
set x_out [expr {[strip pair $x 4] + 2.145}]
pads pair $x 0 1 $x_in_left $y_in
pads pair $x 6 7 $x_in_right $y_in
strap $x_in_left $x_in_right $y_in
rise in $x_in_right $y_in
pads pair $x 2 5 $x_out $y_out
rise out $x_out $y_out
ring_to_vss pair $x

# LOAD RESISTOR
# 421.3 um in ten 42.13 um strips in series, joined head to head in metal 1: bottoms 0-1, 2-3 and on,
# tops 1-2, 3-4 and on, so that both ends are top heads (first on strip 0, quiet on strip 9).
set head [expr {$segment_length / 2.0 + 0.4975}]
set y_load -20.0
set half [expr {($segments - 1) / 2.0 * $segment_pitch + 0.7}]
set x [put load $half $y_load]
set x_strip0 [expr {$x - ($segments - 1) / 2.0 * $segment_pitch}]
for {set k 0} {$k < $segments - 1} {incr k} {
    set xk [expr {$x_strip0 + $k * $segment_pitch}]
    set y [expr {$k % 2 ? $y_load + $head : $y_load - $head}]
    rect m1 [expr {$xk - 0.125}] [expr {$y - 0.5}] [expr {$xk + $segment_pitch + 0.125}] [expr {$y + 0.5}]
}
set y_top [grid [expr {$y_load + $head}]]
via1 [grid $x_strip0] $y_top
rise first [grid $x_strip0] $y_top
set x_last [grid [expr {$x_strip0 + ($segments - 1) * $segment_pitch}]]
via1 $x_last $y_top
rise quiet $x_last $y_top

# LOAD PFETS
# Seven unit slots about the centre: drive, quiet, diode, drive, mirror, dummy, drive. The three
# drives and the diode-mirror pair each have their centroid on the middle slot.
set slots {
    {out first} {quiet quiet} {diode diode} {out first} {first diode} {dummy dummy} {out first}
}
foreach slot $slots {
    lassign $slot drain gate_net
    set x [put unit]
    ring_to_vdd unit $x
    if {$drain eq "dummy"} {
        rect m1 [expr {$x - 0.995}] [expr {-[extent unit] + 0.1}] [expr {$x + 0.995}] [expr {[extent unit] - 0.1}]
        continue
    }
    strip_pin vdd unit $x 0 0
    strip_pin $drain unit $x 1 0
    gate_pin $gate_net unit $x [expr {[strip unit $x 1] + 0.8}]
}
rise vdd $cursor $y_bus
set cursor [expr {$cursor + 1.0}]

# OUTPUT SINK AND ZERO RESISTOR
set x [put sink]
strip_pin out sink $x 0 0
strip_pin vss sink $x 1 0
gate_pin nbias sink $x $x
ring_to_vss sink $x

set head [grid [expr {$zero_length / 2 + 0.9975}]]
set y_zero [expr {-$head - 2.5}]
set x [put zero 1.0 $y_zero]
via1 $x [expr {$y_zero + $head}]
rise out $x [expr {$y_zero + $head}]
via1 $x [expr {$y_zero - $head}]
strap $x [expr {$x + 1.5}] [expr {$y_zero - $head}]
rise hold [expr {$x + 1.5}] [expr {$y_zero - $head}]
set cursor [expr {$cursor + 1.0}]

# TRACKS AND VDD BUS
set x_first -1.0
set x_tracks $cursor
foreach net $tracks {
    rect m2 $x_first [expr {$track($net) - 0.2}] $x_tracks [expr {$track($net) + 0.2}]
}
rect m2 $x_first [expr {$y_bus - 0.3}] [expr {$x_tracks - 1.0}] [expr {$y_bus + 0.3}]

# HOLD CAPACITOR
# Four 29 um plates in two columns beside the output stage. One metal-3 sheet joins the bottom
# plates (vss); the top plates meet on metal 4 across the gap between the rows, where no
# bottom-plate strip runs, and leave on the left to the hold track.
set cap_pitch_x 33.0
set cap_pitch_y 32.0
set x_cap [expr {$cursor + 2.0 + 15.43}]
set y_cap [expr {$y_outer + 32.5}]
foreach column {0 1} {
    foreach row {-0.5 0.5} {
        place vcmbuf_hold [expr {$x_cap + $column * $cap_pitch_x}] [expr {$y_cap + $row * $cap_pitch_y}]
    }
    set xc [expr {$x_cap + $column * $cap_pitch_x - 1.0}]
    rect m4 [expr {$xc - 1.0}] [expr {$y_cap - 2.0}] [expr {$xc + 1.0}] [expr {$y_cap + 2.0}]
}
set sheet_left [expr {$x_cap - 15.43}]
set sheet_right [expr {$x_cap + $cap_pitch_x + 15.43}]
set sheet_bottom [expr {$y_cap - $cap_pitch_y / 2 - 14.7}]
set sheet_top [expr {$y_cap + $cap_pitch_y / 2 + 14.7}]
rect m3 $sheet_left $sheet_bottom $sheet_right $sheet_top
set x_exit [expr {$sheet_left - 1.8}]
rect m4 [expr {$x_exit - 0.2}] [expr {$y_cap - 0.5}] [expr {$x_cap + $cap_pitch_x - 1.0}] [expr {$y_cap + 0.5}]
via3 $x_exit $y_cap
stub $x_exit $y_cap $track(hold)
via2 $x_exit $track(hold)
rect m2 $x_tracks [expr {$track(hold) - 0.2}] [expr {$x_exit + 0.2}] [expr {$track(hold) + 0.2}]
# The sheet meets vss in the gap between the rows, away from the plates.
rect m2 $x_tracks [expr {$track(vss) - 0.2}] [expr {$sheet_left + 1.2}] [expr {$track(vss) + 0.2}]
rect m2 [expr {$sheet_left + 0.8}] $y_cap [expr {$sheet_left + 1.2}] $track(vss)
via2 [expr {$sheet_left + 1.0}] $y_cap

# OUTER GUARD RING
# p+ taps around the whole cell, the one substrate tie, joined to the vss track at the left
set ring_width 0.6
set x1 [expr {$x_first - $gap - $ring_width}]
set x2 [expr {$sheet_right + $gap + $ring_width}]
set y1 [expr {$y_outer - $ring_width / 2}]
set y2 [expr {max($channel_top, $sheet_top) + $gap + $ring_width}]
outer_ring $x1 $y1 $x2 $y2 $ring_width
set ring_mid [expr {$x1 + $ring_width / 2}]
strap $ring_mid $x_first $track(vss)
via1 $ring_mid $track(vss)

# PORTS
# in the schematic's order, on metal 2 at the left end of each track
set index 1
foreach net {in out nbias vdd vss} {
    set y $track($net)
    box values [grid $x_first]um [grid [expr {$y - 0.2}]]um [grid [expr {$x_first + 0.6}]]um [grid [expr {$y + 0.2}]]um
    paint m2
    label $net c m2
    port make $index
    incr index
}

# OUTPUT
write_gds $out
