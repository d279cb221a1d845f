set prefix buffer
source layout/draw.tcl
set out build/gds/buffer.gds

# DEVICES
device follow nfet_01v8_lvt 10 6 0.5   ;# 60 um in ten fingers
device sinks nfet_01v8 8 2 2           ;# both sinks, four fingers each

# metal-2 strap across the given strips of a device, at height y
proc join_strips {name x y strips} {
    set xs {}
    foreach k $strips {
        set xk [strip $name $x $k]
        via1 $xk $y
        lappend xs $xk
    }
    strap [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

# CHANNEL
# One metal-2 track a net above the row, and every pin reaches its track on a metal-3 stub.
set tracks {inp inn outp outn nbias vdd vss}
set channel_base 8.0
set pitch_track 0.8
array set track {}
set index 0
foreach net $tracks {
    set track($net) [expr {$channel_base + $index * $pitch_track}]
    incr index
}
set channel_top [expr {$channel_base + $index * $pitch_track}]

load buffer

# FOLLOWERS
# Mirrored about the cell's centre, 19.2 um either side, each in its own isolated p-well whose
# ring carries the source. Strips alternate source and drain, source at both ends.
set x_follow 19.2
set well_gap 0.6
set well_ring 1.43
foreach {side input output} {-1 inp outp 1 inn outn} {
    set x [expr {$side * $x_follow}]
    place buffer_follow $x 0
    join_strips follow $x -1.5 {0 2 4 6 8 10}
    join_strips follow $x 1.5 {1 3 5 7 9}

    # gate, source and body, drain
    gate follow $x 0 $x 3.8
    rise $input $x 3.8
    set x_source [expr {$x + $side * 2.765}]
    via1 $x_source [ring follow 0]
    rise $output $x_source [ring follow 0]
    via2 $x_source -1.5
    set x_drain [expr {$x - $side * 2.765}]
    rise vdd $x_drain 1.5

    # isolated p-well: deep n-well inside an n-well ring, tapped to vdd along the top
    set half_x [expr {[breadth follow] + $well_gap + $well_ring}]
    set half_y [expr {[extent follow] + $well_gap + $well_ring}]
    set left [expr {$x - $half_x}]
    set right [expr {$x + $half_x}]
    set bottom [expr {-$half_y}]
    set top $half_y
    rect dnwell [expr {$left + 0.4}] [expr {$bottom + 0.4}] [expr {$right - 0.4}] [expr {$top - 0.4}]
    rect nwell $left $bottom $right [expr {$bottom + $well_ring}]
    rect nwell $left [expr {$top - $well_ring}] $right $top
    rect nwell $left $bottom [expr {$left + $well_ring}] $top
    rect nwell [expr {$right - $well_ring}] $bottom $right $top
    tap nsd nsc [expr {$left + 1.3}] [expr {$top - 1.0}] [expr {$right - 1.3}] [expr {$top - 0.4}]
    via1 $x_drain [expr {$top - 0.7}]
    via2 $x_drain [expr {$top - 0.7}]
}
set well_top [expr {[extent follow] + $well_gap + $well_ring}]

# SINKS
# Common centroid, 8 um a side in four 2 um fingers: drain strips 1 and 7 on outp, 3 and 5 on
# outn, sources on the even strips.
place buffer_sinks 0 0
join_strips sinks 0 -0.6 {0 2 4 6 8}
join_strips sinks 0 0.0 {1 7}
join_strips sinks 0 0.6 {3 5}
gate sinks 0 0 1.2 1.8
rise nbias 1.2 1.8
rise outp [strip sinks 0 1] 0.0
rise outn [strip sinks 0 3] 0.6
set x_vss [expr {([strip sinks 0 7] + [strip sinks 0 8]) / 2}]
via1 $x_vss [ring sinks 0]
rise vss $x_vss [ring sinks 0]
via2 $x_vss -0.6

# TRACKS
set x_first [expr {-$x_follow - [breadth follow] - $well_gap - $well_ring}]
set x_last [expr {-$x_first}]
foreach net $tracks {
    rect m2 $x_first [expr {$track($net) - 0.2}] $x_last [expr {$track($net) + 0.2}]
}

# OUTER GUARD RING
# p+ taps around the whole cell, the one substrate tie, joined to the vss track at the left
set gap 1.5
set ring_width 0.6
set x1 [expr {$x_first - $gap - $ring_width}]
set x2 [expr {$x_last + $gap + $ring_width}]
set y1 [expr {-$well_top - $gap - $ring_width}]
set y2 [expr {$channel_top + $gap + $ring_width}]
outer_ring $x1 $y1 $x2 $y2 $ring_width
set ring_mid [expr {$x1 + $ring_width / 2}]
strap $ring_mid $x_first $track(vss)
via1 $ring_mid $track(vss)

# PORTS
# in the schematic's order, on metal 2 at the left end of each track
set index 1
foreach net {inp inn outp outn nbias vdd vss} {
    set y $track($net)
    box values [grid $x_first]um [grid [expr {$y - 0.2}]]um [grid [expr {$x_first + 0.6}]]um [grid [expr {$y + 0.2}]]um
    paint m2
    label $net c m2
    port make $index
    incr index
}

# OUTPUT
write_gds $out
