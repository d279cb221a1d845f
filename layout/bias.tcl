set prefix bias
source layout/draw.tcl
set out build/gds/bias.gds

# DEVICES
device ref nfet_01v8 1 4 2
device passn nfet_01v8 1 1 0.15
device sinkp nfet_01v8 1 0.8 2
device offs nfet_01v8 2 0.42 0.5        ;# strips nbg vss vbn: xoffg and xoffn
device invn nfet_01v8 1 0.42 0.5
device diode nfet_01v8 1 1.45 0.35
device follow nfet_01v8_lvt 4 5.04 5.6  ;# 20.16 um in four fingers
device sinks nfet_01v8 2 15 0.6         ;# xsink1 and xsink2, the OTA tail unit twice
device stackp pfet_01v8 1 1 2
device mirrors pfet_01v8 8 2 1          ;# xmirror and xsourcen, four fingers each
device offp pfet_01v8 2 0.42 0.5        ;# strips vbp vdd mirror: xoffp and xoffm
device invp pfet_01v8 1 0.84 0.5
device passp pfet_01v8_lvt 1 4 0.35

# the generator's straight res_high_po, without its own ring
proc resistor {name kind w l} {
    load ${::prefix}_$name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l guard 0]]
}
resistor drop res_high_po_0p35 0.35 15
set drop_length 15

# The bottom gate pads of the short devices stay unused and are under metal 1's minimum area,
# so each is widened to 0.4 um.
foreach name {passn diode passp} {
    load bias_$name
    lassign [pad $name 0] bottom top
    rect m1 -0.2 -$top 0.2 -$bottom
}

# ROUTING HELPERS
# Every device sits in one row. A pin is a via stack on a strip or gate riser, carried up on
# metal 3 to its net's metal-2 track in the channel above the row. Rings go down: nfet rings on
# metal 1 to the outer guard ring (vss), pfet rings on metal 2 to the vdd bus under the row.

# one strip, moved sideways on metal 2 to x_stub where the strips are too close for two stubs
proc strip_pin {net name x k y {x_stub ""}} {
    set xk [strip $name $x $k]
    via1 $xk $y
    if {$x_stub eq ""} {
        set x_stub $xk
    } else {
        strap $xk $x_stub $y
    }
    rise $net $x_stub $y
}

# top pads joined into a bar that reaches x_via, and a riser to a via above the pads
proc gate_pin {net name x x_via} {
    lassign [pad $name 0] bottom top
    set first [expr {[strip $name $x 0] + 0.15}]
    set last [expr {[strip $name $x [lindex $::devices($name) 1]] - 0.15}]
    set y_via [expr {$top + 0.45}]
    rect m1 [expr {min($first, $x_via - 0.15)}] $bottom [expr {max($last, $x_via + 0.15)}] $top
    rect m1 [expr {$x_via - 0.15}] $bottom [expr {$x_via + 0.15}] $y_via
    via1 $x_via $y_via
    rise $net $x_via $y_via
}

# next place in the row
proc put {name {half ""} {orientation ""}} {
    global cursor gap
    if {$half eq ""} {set half [breadth $name]}
    set x [expr {$cursor + $half}]
    place ${::prefix}_$name $x 0 $orientation
    set cursor [expr {$x + $half + $gap}]
    return $x
}

# CHANNEL
set tracks {vss vdd nbias nbg pd pdb vbp vbn mirror vcm vg level shift}
set channel_base 10.0
set pitch_track 0.8
array set track {}
set index 0
foreach net $tracks {
    set track($net) [expr {$channel_base + $index * $pitch_track}]
    incr index
}
set channel_top [expr {$channel_base + $index * $pitch_track}]
set y_bus -9.6
set y_outer -11.0
set gap 1.5
set cursor 0.0

load bias

# REFERENCE AND MIRROR LINE
set x [put ref]
strip_pin nbias ref $x 0 0
strip_pin vss ref $x 1 0
gate_pin nbias ref $x $x
ring_to_vss ref $x

set x [put passn]
strip_pin nbias passn $x 0 0.3 [expr {$x - 0.9}]
strip_pin nbg passn $x 1 -0.3 [expr {$x + 0.9}]
gate_pin pdb passn $x $x
ring_to_vss passn $x

# PFET CASCODE GATE SINK
set x [put sinkp]
strip_pin vbp sinkp $x 0 0
strip_pin vss sinkp $x 1 0
gate_pin nbg sinkp $x $x
ring_to_vss sinkp $x

# POWER-DOWN PULL-DOWNS AND INVERTER
set x [put offs]
strip_pin nbg offs $x 0 0
strip_pin vss offs $x 1 0
strip_pin vbn offs $x 2 0
gate_pin pd offs $x [expr {[strip offs $x 2] + 0.8}]
ring_to_vss offs $x

set x [put invn]
strip_pin pdb invn $x 0 0
strip_pin vss invn $x 1 0
gate_pin pd invn $x [expr {[strip invn $x 1] + 0.8}]
ring_to_vss invn $x

# NFET CASCODE GATE: DIODE, STEP RESISTOR, FOLLOWER, TAIL UNITS
set x [put diode]
strip_pin vbn diode $x 0 0 [expr {$x - 0.9}]
strip_pin shift diode $x 1 0 [expr {$x + 0.9}]
gate_pin vbn diode $x $x
ring_to_vss diode $x

# The step resistor stands upright beside the row. Its lower head turns aside on metal 2, so that
# the two heads' stubs stay apart.
set x [put drop 1.0]
set head [grid [expr {$drop_length / 2 + 0.9975}]]
via1 $x $head
rise level $x $head
via1 $x -$head
strap $x [expr {$x + 1.0}] -$head
rise shift [expr {$x + 1.0}] -$head

# The follower sits in its own p-well, its body on its source (level), inside a deep n-well
# whose n-well ring is tied to vdd along its bottom.
set well_gap 0.6
set well_ring 1.43
set half_x [expr {[breadth follow] + $well_gap + $well_ring}]
set half_y [expr {[extent follow] + $well_gap + $well_ring}]
set cursor [expr {$cursor + 1.0}]
set x [put follow $half_x]
strips_pin level follow $x {0 2 4} -1.2 [strip follow $x 0]
via1 [strip follow $x 0] [ring follow 0]
rise level [strip follow $x 0] [ring follow 0]
strips_pin mirror follow $x {1 3} 1.2 [strip follow $x 1]
gate_pin vcm follow $x [expr {$x + 2.945}]
set left [expr {$x - $half_x}]
set right [expr {$x + $half_x}]
rect dnwell [expr {$left + 0.4}] [expr {-$half_y + 0.4}] [expr {$right - 0.4}] [expr {$half_y - 0.4}]
rect nwell $left -$half_y $right [expr {-$half_y + $well_ring}]
rect nwell $left [expr {$half_y - $well_ring}] $right $half_y
rect nwell $left -$half_y [expr {$left + $well_ring}] $half_y
rect nwell [expr {$right - $well_ring}] -$half_y $right $half_y
tap nsd nsc [expr {$left + 1.3}] [expr {-$half_y + 0.4}] [expr {$right - 1.3}] [expr {-$half_y + 1.0}]
set x_tie [expr {$x + 8.0}]
via1 $x_tie [expr {-$half_y + 0.7}]
rect m2 [expr {$x_tie - 0.2}] $y_bus [expr {$x_tie + 0.2}] [expr {-$half_y + 0.7}]
set cursor [expr {$cursor + 1.0}]

# One finger for the follower and one for the diode branch, both on level and sharing the
# middle strip, so that the two units have one centroid.
set x [put sinks]
strips_pin vss sinks $x {0 2} -3.0 [strip sinks $x 0]
strip_pin level sinks $x 1 3.0
gate_pin vg sinks $x [expr {[strip sinks $x 2] + 0.8}]
ring_to_vss sinks $x

# PFETS
# The deep n-well keeps 4.5 um from every other n-well.
set cursor [expr {$cursor + 3.5}]
set x [put stackp]
strip_pin vbp stackp $x 0 0
strip_pin vdd stackp $x 1 0
gate_pin vbp stackp $x $x
ring_to_vdd stackp $x

# Common centroid, 8 um a side in four 2 um fingers: drain strips 1 and 7 on mirror, 3 and 5 on
# vbn, sources on the even strips.
set x [put mirrors]
strips_pin vdd mirrors $x {0 2 4 6 8} -0.6 [strip mirrors $x 0]
strips_pin mirror mirrors $x {1 7} 0.0 [strip mirrors $x 1]
strips_pin vbn mirrors $x {3 5} 0.6 [strip mirrors $x 3]
gate_pin mirror mirrors $x [strip mirrors $x 5]
ring_to_vdd mirrors $x

set x [put offp]
strip_pin vbp offp $x 0 0
strip_pin vdd offp $x 1 0
strip_pin mirror offp $x 2 0
gate_pin pdb offp $x [expr {[strip offp $x 2] + 0.8}]
ring_to_vdd offp $x

set x [put invp]
strip_pin pdb invp $x 0 0
strip_pin vdd invp $x 1 0
gate_pin pd invp $x [expr {[strip invp $x 1] + 0.8}]
ring_to_vdd invp $x

# The pass pfet's own n-well is its source, nbias.
set x [put passp]
strip_pin nbg passp $x 0 0 [expr {$x - 0.9}]
strip_pin nbias passp $x 1 0 [expr {$x + 0.9}]
via1 [expr {$x + 0.9}] [ring passp 0]
rise nbias [expr {$x + 0.9}] [ring passp 0]
gate_pin pd passp $x $x

# TRACKS AND VDD BUS
set x_first -1.0
set x_last [expr {$cursor + 1.0}]
foreach net $tracks {
    rect m2 $x_first [expr {$track($net) - 0.2}] $x_last [expr {$track($net) + 0.2}]
}
rect m2 $x_first [expr {$y_bus - 0.3}] $x_last [expr {$y_bus + 0.3}]
rise vdd [expr {$x_last - 0.2}] $y_bus

# OUTER GUARD RING
# p+ taps around the whole cell, the one substrate tie, joined to the vss track at the left
set ring_width 0.6
set x1 [expr {$x_first - $gap - $ring_width}]
set x2 [expr {$x_last + $gap + $ring_width}]
set y1 [expr {$y_outer - $ring_width / 2}]
set y2 [expr {$channel_top + $gap + $ring_width}]
outer_ring $x1 $y1 $x2 $y2 $ring_width
set ring_mid [expr {$x1 + $ring_width / 2}]
strap $ring_mid $x_first $track(vss)
via1 $ring_mid $track(vss)

# PORTS
# in the schematic's order, on metal 2 at the left end of each track
set index 1
foreach net {nbias nbg vcm vg vbn vbp pd vdd vss} {
    set y $track($net)
    box values [grid $x_first]um [grid [expr {$y - 0.2}]]um [grid [expr {$x_first + 0.6}]]um [grid [expr {$y + 0.2}]]um
    paint m2
    label $net c m2
    port make $index
    incr index
}

# OUTPUT
write_gds $out
