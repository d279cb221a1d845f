set prefix erramp
source layout/draw.tcl

set out build/gds/erramp.gds

# FLOORPLAN
# Rows of devices from vss at the bottom to the compensation plates at the top, each with a
# channel of metal-2 tracks above it. Every terminal climbs on metal 3 to its net's track, and a
# net that several channels share runs in a metal-3 column (spine) at the left edge. The devices
# of a row are bottom-aligned, so one metal-2 rail along the row ties their guard rings.
set gap 2.0
set pitch_track 0.6
set pitch_spine 0.7

set spine_nets {
    vss vdd op on tp tn vg nbias pd
    vtail sinko sinkt tailo tailt vps vpc vpf lexcess mirror lowx lowy
    vnc first lsense pdb foldx foldy degx degy degref
}
array set spine {}
set index 0
foreach net $spine_nets {
    set spine($net) [expr {1.0 + $index * $pitch_spine}]
    incr index
}
set x0 [expr {1.0 + $index * $pitch_spine + 2.0}]
array set reach {}

# DEVICE CELLS
# The kit's generators with the gate contacted at the top only, so that a source strip can be
# tied straight down to the guard ring.
array set cells {}
proc mos {name kind nf w l} {
    load ${::prefix}_$name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf $nf guard 1 viagb 100 botc 0]]
    sky130::sky130_fd_pr__${kind}_draw $parameters
    set ::cells($name) [list $kind $nf $w $l]
}

proc passive {name kind parameters} {
    load ${::prefix}_$name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
    select top cell
    set ::outline($name) [lmap v [select bbox] {expr {$v / 200.0}}]
}

mos tail nfet_01v8 1 7.5 20
mos cas nfet_01v8_lvt 2 8 0.5
mos sinkr nfet_01v8 1 0.8 2
mos sinkc nfet_01v8 1 0.42 2
mos sinkf nfet_01v8 1 0.6 2
mos lsink nfet_01v8 1 3.2 2
mos mir nfet_01v8 1 4 16
mos ncas nfet_01v8_lvt 1 2 1
mos drive nfet_01v8 1 8 2
mos stackn nfet_01v8 1 0.42 12
mos lsense nfet_01v8 2 7.5 0.6
mos pull nfet_01v8 1 1 1
mos clamp nfet_01v8 1 4 1
mos logicn nfet_01v8 1 0.42 0.5
mos pairo nfet_01v8_lvt 2 24 20
mos pairt nfet_01v8_lvt 4 24 20
mos fold pfet_01v8 1 32 12
mos source pfet_01v8 3 8 8
mos ref pfet_01v8 1 8 8
mos sourcet pfet_01v8 1 4 8
mos sourcen pfet_01v8 1 2 8
mos stackp pfet_01v8_lvt 1 0.42 8
mos pcas pfet_01v8_lvt 1 8 2
mos lmirror pfet_01v8 1 4 2
mos kick pfet_01v8 1 4 0.15
mos invp pfet_01v8 1 0.84 0.5
mos logicp pfet_01v8 1 0.42 0.5

passive deg res_high_po_2p85 {l 174.74 nx 6}
passive degm res_high_po_1p41 {l 44.58 nx 7 snake 1}
passive null res_high_po_0p69 {l 65}
passive cc cap_mim_m3_1 {w 29 l 29 nx 5 ny 1}
load $prefix

# GEOMETRY OF A PLACED DEVICE
# Offsets of the generator's cells with botc 0, measured from the cell's bounding box.
array set placed {}
proc info_of {inst} {
    lassign $::placed($inst) cell xc yc
    lassign $::cells($cell) kind nf w l
    set pitch [expr {$l + 0.29}]
    set half_width [expr {$nf * $pitch / 2.0 + 0.835}]
    set half_height [expr {$w / 2.0 + ([string match nfet* $kind] ? 0.895 : 0.92)}]
    set bottom [expr {$yc - $half_height}]
    set strip_top [expr {$bottom + 0.74 + $w}]
    set pad_bottom [expr {$strip_top + ([string match nfet* $kind] ? 0.16 : 0.205)}]
    return [dict create kind $kind nf $nf w $w l $l xc $xc yc $yc pitch $pitch \
        half_width $half_width half_height $half_height bottom $bottom \
        strip_bottom [expr {$bottom + 0.74}] strip_top $strip_top \
        pad_bottom $pad_bottom pad_top [expr {$pad_bottom + 0.23}] \
        ring [expr {$bottom + 0.265}] short [expr {$pitch < 1.4}]]
}

proc strip_x {inst k} {
    set d [info_of $inst]
    return [expr {[dict get $d xc] + ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

# ROWS
proc row_start {y} {
    set ::row_y $y
    set ::row_top $y
    set ::cursor $::x0
}

proc add {inst cell} {
    lassign $::cells($cell) kind nf w l
    set half_width [expr {$nf * ($l + 0.29) / 2.0 + 0.835}]
    set half_height [expr {$w / 2.0 + ([string match nfet* $kind] ? 0.895 : 0.92)}]
    set xc [expr {$::cursor + $half_width}]
    set yc [expr {$::row_y + $half_height}]
    place ${::prefix}_$cell $xc $yc
    set ::placed($inst) [list $cell $xc $yc]
    set ::cursor [expr {$xc + $half_width + $::gap}]
    set ::row_top [expr {max($::row_top, $yc + $half_height)}]
}

# TERMINALS
set risers {}
proc riser {x y net} {
    lappend ::risers [list $x $y $net]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# a terminal carried sideways on metal 2 to its riser
proc side_pin {x y x_riser net} {
    via1 $x $y
    strap $x $x_riser $y
    via2 $x_riser $y
    riser $x_riser $y $net
}

# A strip of a long device climbs from where it is; the outer strips of a short device are
# carried out past the guard ring first, since its strips and gate are too close for risers.
proc terminal {inst k net {drop 0}} {
    set d [info_of $inst]
    set x [strip_x $inst $k]
    set y [expr {[dict get $d strip_top] - 0.2 - $drop}]
    if {![dict get $d short] || ($k > 0 && $k < [dict get $d nf])} {
        stack $x $y
        riser $x $y $net
        return
    }
    set outside [expr {[dict get $d half_width] + 0.5}]
    set x_riser [expr {$k == 0 ? [dict get $d xc] - $outside : [dict get $d xc] + $outside}]
    side_pin $x $y $x_riser $net
}

# source strip on the guard ring
proc tie {inst k} {
    set d [info_of $inst]
    set x [strip_x $inst $k]
    rect m1 [expr {$x - 0.115}] [expr {[dict get $d ring] - 0.115}] [expr {$x + 0.115}] \
        [expr {[dict get $d strip_bottom] + 0.3}]
}

proc gate_pin {inst net {first 0} {last -1}} {
    set d [info_of $inst]
    if {$last < 0} {set last [expr {[dict get $d nf] - 1}]}
    set left [strip_x $inst $first]
    set right [strip_x $inst [expr {$last + 1}]]
    set bottom [dict get $d pad_bottom]
    set top [dict get $d pad_top]
    if {![dict get $d short]} {
        set x [expr {($left + $right) / 2.0}]
    } elseif {[dict get $d nf] == 1} {
        set x [dict get $d xc]
    } else {
        set x $left
        set left [expr {$left - 0.3}]
    }
    rect m1 [expr {$left + 0.15}] $bottom [expr {$right - 0.15}] $top
    set y [expr {$top + 0.2}]
    rect m1 [expr {$x - 0.16}] $bottom [expr {$x + 0.16}] $y
    stack $x $y
    riser $x $y $net
}

set rail_ends {}
# at the ring's left end, clear of the source ties
proc body {inst} {
    set d [info_of $inst]
    set x [expr {[strip_x $inst 0] - 0.37}]
    via1 $x [dict get $d ring]
    lappend ::rail_ends $x
}

# a single-finger device, its source on the guard ring unless named
proc mosfet {inst cell drain gate_net {source tie}} {
    add $inst $cell
    terminal $inst 0 $drain
    if {$source eq "tie"} {
        tie $inst 1
    } else {
        terminal $inst 1 $source
    }
    gate_pin $inst $gate_net
    body $inst
}

# metal-2 rail along the row's guard rings, to the supply's spine
proc rail {net} {
    set y [expr {$::row_y + 0.265}]
    set x_end [tcl::mathfunc::max {*}$::rail_ends]
    strap $::spine($net) $x_end $y
    via2 $::spine($net) $y
    lappend ::reach($net) $y
    set ::rail_ends {}
}

# CHANNEL
# One track per net above the row; risers end on their own track, and a net with a spine is
# carried to it. Returns the height where the next row may start.
array set reserved {}
proc channel {{floor 0}} {
    set nets {}
    foreach r $::risers {
        set net [lindex $r 2]
        if {$net ni $nets} {lappend nets $net}
    }
    foreach net [array names ::reserved] {
        if {$net ni $nets} {lappend nets $net}
    }
    set base [expr {$::row_top + 0.7}]
    array set track {}
    array set xs {}
    set index 0
    foreach net $nets {
        set track($net) [expr {$base + $index * $::pitch_track}]
        set xs($net) {}
        incr index
    }
    foreach r $::risers {
        lassign $r x y net
        stub $x $y $track($net)
        via2 $x $track($net)
        lappend xs($net) $x
    }
    foreach net [array names ::reserved] {
        lappend xs($net) {*}$::reserved($net)
    }
    foreach net $nets {
        if {[info exists ::spine($net)]} {
            lappend xs($net) $::spine($net)
            via2 $::spine($net) $track($net)
            lappend ::reach($net) $track($net)
        }
        set x1 [tcl::mathfunc::min {*}$xs($net)]
        set x2 [tcl::mathfunc::max {*}$xs($net)]
        strap $x1 $x2 $track($net)
    }
    set ::tracks [array get track]
    set ::risers {}
    array unset ::reserved
    set next [expr {$base + $index * $::pitch_track + 0.6}]
    if {$floor > 0} {
        if {$next > $floor} {error "channel above row at $::row_y needs up to $next"}
        return $floor
    }
    return $next
}

# TAIL UNITS AND NFETS
# The nine w=7.5 l=20 tail units form a 3 x 3 grid (23.96 um columns, 19.5 um rows), o t o /
# t d t / o t o for xtailo, xtailt and the diode xdiodet, so all three centroids meet at the
# centre unit. The mirror xmirx and xmiry is four w=4 l=16 units in the order x y y x.
set row_pitch 19.5
set tail_nets {o sinko t sinkt d vtail}

proc tails {pattern} {
    foreach unit $pattern {
        mosfet tail_$unit[incr ::tail_count] tail [dict get $::tail_nets $unit] vtail
    }
}
set tail_count 0

row_start 0
tails {o t o}
foreach {inst drain source} {caso tailo sinko cast tailt sinkt} {
    add $inst cas
    terminal $inst 0 $drain
    terminal $inst 1 $source
    terminal $inst 2 $drain
    gate_pin $inst nbias
    body $inst
}
mosfet sinkr sinkr vps nbias
mosfet sinkc sinkc vpc nbias
mosfet sinkf sinkf vpf nbias
mosfet lsink lsink lexcess nbias
# power-down holds of the tails and the fold nodes
foreach {inst net} {holdto tailo holdtt tailt holdso sinko holdst sinkt holdfx foldx holdfy foldy} {
    mosfet $inst logicn $net pd
}
rail vss
set y [channel $row_pitch]

row_start $y
tails {t d t}
mosfet mirx1 mir lowx mirror degmx
mosfet miry1 mir lowy mirror degmy
mosfet miry2 mir lowy mirror degmy
mosfet mirx2 mir lowx mirror degmx
rail vss

# MIRROR RESISTORS
# xdegmx and xdegmy, 71 kOhm of res_high_po_1p41 each, folded in seven, stand side by side beside
# the mirror. Each stays one piece, since units in series would add heads and move its temperature
# coefficient, so the pair is adjacent rather than common-centroid. The snake's ends are bare
# local interconnect and get their own contacts here: the bottom end on the outer guard ring
# (vss), the top end up from the mirror's channel.
lassign $outline(degm) - - half_width half_height
set end_offset [expr {$half_height - 1.91}]
set x [expr {$cursor + 3.0}]
set degm_ends {}
foreach net {degmx degmy} {
    set xc [expr {$x + $half_width}]
    place ${prefix}_degm $xc $half_height
    foreach {x_end y_end} [list [expr {$xc - 5.67}] [expr {$half_height - $end_offset}] \
            [expr {$xc + 5.67}] [expr {$half_height + $end_offset}]] {
        rect m1 [expr {$x_end - 0.4}] [expr {$y_end - 0.8}] [expr {$x_end + 0.4}] [expr {$y_end + 0.8}]
        foreach dy {-0.4 0 0.4} {
            rect mcon [expr {$x_end - 0.085}] [expr {$y_end + $dy - 0.085}] [expr {$x_end + 0.085}] [expr {$y_end + $dy + 0.085}]
        }
    }
    rect m1 [expr {$xc - 5.67 - 0.4}] -1.3 [expr {$xc - 5.67 + 0.4}] [expr {$half_height - $end_offset}]
    lappend degm_ends $net [expr {$xc + 5.67}] [expr {$half_height + $end_offset}]
    set reserved($net) [list [expr {$xc + 5.67}]]
    set x [expr {$xc + $half_width + 1.0}]
}
set y [channel [expr {2 * $row_pitch}]]
array set track $tracks
foreach {net x_end y_end} $degm_ends {
    via2 $x_end $track($net)
    stub $x_end $track($net) $y_end
    stack $x_end $y_end
}

row_start $y
tails {o t o}
mosfet ncasx ncas mirror vnc lowx
mosfet ncasy ncas first vnc lowy
mosfet drive drive vg first
mosfet stackn stackn vnc vnc
add lsense lsense
terminal lsense 0 lsense
tie lsense 1
terminal lsense 2 lsense
gate_pin lsense vg
body lsense
mosfet lpull pull lexcess lexcess
mosfet lclamp clamp vg lexcess
mosfet lkick pull vpf lexcess
mosfet invn logicn pdb pd
mosfet offt logicn vtail pd
mosfet offnc logicn vnc pd
# power-down holds of the mirror and the first stage's output
foreach {inst net} {holdm mirror holdlx lowx holdly lowy holdf first} {
    mosfet $inst logicn $net pd
}
rail vss
set y [channel]

# INPUT PAIRS
# Each pair keeps its own isolated p-well (deep n-well, n-well ring at vdd, body on its tail),
# and the wells stand o | t | o: xop and xon split into w=24 units at both ends, xtp and xtn as
# four units in the middle well, fingers a b | c d d c | b a. Every centroid is the row's centre.
row_start $y
set well_left $x0
set well_bottom $y
set ring_width 1.43
set clearance 0.5
set divider 1.0
lassign $cells(pairo) kind nf w l
set pair_half_height [expr {$w / 2.0 + 0.895}]
set width_o [expr {2 * (2 * ($l + 0.29) / 2.0 + 0.835)}]
set width_t [expr {2 * (4 * ($l + 0.29) / 2.0 + 0.835)}]
set y_pair [expr {$well_bottom + $ring_width + $clearance + $pair_half_height}]
set well_top [expr {$y_pair + $pair_half_height + $clearance + $ring_width}]
set x [expr {$well_left + $ring_width + $clearance}]
set x_left [expr {$x + $width_o / 2.0}]
set x [expr {$x + $width_o + 2 * $clearance + $divider}]
set divider1 [expr {$x - $clearance - $divider}]
set x_middle [expr {$x + $width_t / 2.0}]
set x [expr {$x + $width_t + 2 * $clearance + $divider}]
set divider2 [expr {$x - $clearance - $divider}]
set x_right [expr {$x + $width_o / 2.0}]
set well_right [expr {$x + $width_o + $clearance + $ring_width}]

rect dnwell [expr {$well_left + 0.4}] [expr {$well_bottom + 0.4}] [expr {$well_right - 0.4}] [expr {$well_top - 0.4}]
rect nwell $well_left $well_bottom $well_right [expr {$well_bottom + $ring_width}]
rect nwell $well_left [expr {$well_top - $ring_width}] $well_right $well_top
rect nwell $well_left $well_bottom [expr {$well_left + $ring_width}] $well_top
rect nwell [expr {$well_right - $ring_width}] $well_bottom $well_right $well_top
rect nwell $divider1 $well_bottom [expr {$divider1 + $divider}] $well_top
rect nwell $divider2 $well_bottom [expr {$divider2 + $divider}] $well_top
tap nsd nsc [expr {$well_left + 0.6}] [expr {$well_bottom + 0.4}] [expr {$well_right - 0.6}] [expr {$well_bottom + 1.0}]
stack [expr {$well_left + 0.9}] [expr {$well_bottom + 0.7}]
riser [expr {$well_left + 0.9}] [expr {$well_bottom + 0.7}] vdd

foreach {inst xc strips gates} [list \
        pair_left $x_left {foldx tailo foldy} {op on} \
        pair_right $x_right {foldy tailo foldx} {on op}] {
    place ${prefix}_pairo $xc $y_pair
    set placed($inst) [list pairo $xc $y_pair]
    foreach k {0 1 2} net $strips {
        terminal $inst $k $net
    }
    tie $inst 1
    foreach finger {0 1} net $gates {
        gate_pin $inst $net $finger $finger
    }
}
place ${prefix}_pairt $x_middle $y_pair
set placed(pair_middle) [list pairt $x_middle $y_pair]
foreach k {0 1 2 4} net {foldy tailt foldx foldy} {
    terminal pair_middle $k $net
}
tie pair_middle 1
tie pair_middle 3
foreach finger {0 1 2 3} net {tp tn tn tp} {
    gate_pin pair_middle $net $finger $finger
}
set row_top $well_top
set y [channel]

# FOLD RESISTORS
# The six degeneration resistors (res_high_po_2p85, 20 kOhm each) lie side by side, the fold
# sources' xdegx and xdegy in the middle and the reference's four around them.
row_start $y
lassign $outline(deg) - - half_height half_length
set xc [expr {$x0 + 6.0 + $half_length}]
set yc [expr {$y + $half_height}]
place ${prefix}_deg $xc $yc 90
set row_top [expr {$yc + $half_height}]
set j 0
foreach {left right} {vdd degref1 degref1 degref2 vdd degx vdd degy degref2 degref3 degref3 degref} {
    set y_end [expr {$yc + ($j - 2.5) * 3.33}]
    set reach_out [expr {89.39 + 0.8 + 0.8 * $j}]
    side_pin [expr {$xc - 88.37}] $y_end [expr {$xc - $reach_out}] $left
    side_pin [expr {$xc + 88.37}] $y_end [expr {$xc + $reach_out}] $right
    incr j
}
set y [channel]

# FOLD SOURCES AND PFETS
# The fold sources xsrcx and xsrcy are four w=32 units each and the reference xreff one, in the
# order x y y x r x y y x, so the three share one centroid.
set pfet_bottom $y

row_start $y
set count 0
foreach unit {x y y x r x y y x} {
    set drain [dict get {x foldx y foldy r vpf} $unit]
    set source [dict get {x degx y degy r degref} $unit]
    mosfet fold_$unit[incr count] fold $drain vpf $source
}
rail vdd
set pfet_right $cursor
set y [channel]

# bias pfets, the output source and the nulling resistor
set p2_bottom $y
row_start $y
mosfet ref ref vps vps
mosfet sourcet sourcet vtail vps
mosfet sourcen sourcen vnc vps
mosfet stackp stackp vpc vpc
mosfet pcasx pcas mirror vpc foldx
mosfet pcasy pcas first vpc foldy
mosfet ldiode lmirror lsense lsense
mosfet lmirror lmirror lexcess lsense
add kickf kick
terminal kickf 0 vss
terminal kickf 1 vpf 0.6
gate_pin kickf vps
body kickf
mosfet invp invp pdb pd
mosfet offps logicp vps pdb
mosfet offpc logicp vpc pdb
mosfet offpf logicp vpf pdb
add source source
terminal source 0 vg
tie source 1
terminal source 2 vg
tie source 3
gate_pin source vps
body source
rail vdd
set p2_right [expr {$cursor - $gap + 1.0}]
rect nwell [expr {$x0 - 1.0}] [expr {$pfet_bottom - 0.2}] $pfet_right $p2_bottom
rect nwell [expr {$x0 - 1.0}] $p2_bottom $p2_right [expr {$row_top + 0.2}]

# COMPENSATION
# The nulling resistor (xnull, 31 kOhm) lies beside the output source xsource and under the
# five 29 x 29 plates. The plates' top side (zero) is joined on metal 4 below them and their
# bottom side (vg) on metal 3 between them.
lassign $outline(null) - - half_height half_length
set xc [expr {$p2_right + 2.0 + $half_length}]
set yc [expr {$p2_bottom + 1.5 + $half_height}]
place ${prefix}_null $xc $yc 90
stack [expr {$xc - 33.5}] $yc
riser [expr {$xc - 33.5}] $yc first
stack [expr {$xc + 33.5}] $yc
riser [expr {$xc + 33.5}] $yc zero

# The plates' risers come down into this channel, clear of the row's own.
proc free_x {x} {
    set taken [lmap r $::risers {lindex $r 0}]
    while {[llength [lmap t $taken {if {abs($t - $x) < 0.8} {set t} else continue}]]} {
        set x [expr {$x + 0.1}]
    }
    return $x
}
set x_plates [expr {$x0 + 1.0 + 79.55}]
set x_vg [free_x $x_plates]
set x_zero [free_x [expr {$x_plates + 79.55 + 1.0}]]
set reserved(vg) [list $x_vg]
set reserved(zero) [list $x_zero]
set y [channel]
array set track $tracks

set bar_bottom [expr {$y + 0.5}]
set bar_top [expr {$bar_bottom + 0.9}]
set y_plates [expr {$bar_top + 0.3 + 14.7 + 0.05}]
place ${prefix}_cc $x_plates $y_plates
for {set k 0} {$k < 5} {incr k} {
    set c [expr {$x_plates + ($k - 2) * 32.06}]
    rect m4 [expr {$c - 10.0}] $bar_bottom [expr {$c - 6.0}] [expr {$y_plates - 14.0}]
    if {$k < 4} {
        rect m3 [expr {$c + 15.3}] [expr {$y_plates - 14.7}] [expr {$c + 16.76}] [expr {$y_plates + 14.7}]
    }
}
rect m4 [expr {$x_plates - 2 * 32.06 - 10.0}] $bar_bottom [expr {$x_zero + 0.2}] $bar_top
via2 $x_zero $track(zero)
via2 $x_vg $track(vg)
via3 $x_zero [expr {($bar_bottom + $bar_top) / 2.0}]
stub $x_zero $track(zero) [expr {($bar_bottom + $bar_top) / 2.0}]
stub $x_vg $track(vg) [expr {$y_plates - 14.5}]
set top [expr {$y_plates + 14.7}]

# SPINES AND PORTS
set y_label [expr {$top + 1.0}]
set port_order {op on tp tn vg nbias pd vdd vss}
foreach net $port_order {
    lappend reach($net) $y_label
}

foreach net [array names reach] {
    set ys [lsort -real $reach($net)]
    stub $spine($net) [lindex $ys 0] [lindex $ys end]
}

set index 1
foreach net $port_order {
    set x $spine($net)
    box values [grid [expr {$x - 0.2}]]um [grid [expr {$y_label - 0.6}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y_label + 0.2}]]um
    paint m3
    label $net c m3
    port make $index
    incr index
}

# OUTER GUARD RING
# p+ taps around the whole block, the one substrate tie, on the vss spine
select top cell
lassign [lmap v [select bbox] {expr {$v / 200.0}}] x1 y1 x2 y2
set x1 -1.6
set y1 -1.6
set x2 [expr {$x2 + 1.6}]
set y2 [expr {$y2 + 1.6}]
outer_ring $x1 $y1 $x2 $y2 0.6
stack $spine(vss) [expr {$y1 + 0.3}]
stub $spine(vss) [expr {$y1 + 0.3}] [lindex [lsort -real $reach(vss)] 0]

# OUTPUT
write_gds $out
