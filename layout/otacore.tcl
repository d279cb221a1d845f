# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/otacore.tcl
# Writes build/gds/otacore.gds. Lengths are in um.

set out build/gds/otacore.gds

# HALF GRID
# Every OTA is two mirrored halves (cells/ota.spice). A half is one column, 22.5 wide, with its
# devices stacked from vss at the bottom to vdd at the top. The core is a row of 20 halves
# with a dummy column at each end, and the port nets run in a channel above the row.
set half_width 22.5
set half_height 67.4
set pitch_track 0.8

# DRAWING HELPERS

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

proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
    }
}

# DEVICES
# The kit's generators, one cell per size, each with its own guard ring. The ring's bottom side
# carries metal 1, which is where the body is tied.
array set devices {}
proc device {name kind nf w l} {
    global devices
    load otacore_$name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf $nf guard 1 viagb 100]]
    sky130::sky130_fd_pr__${kind}_draw $parameters
    set devices($name) [list $kind $nf $w $l]
}

device tails nfet_01v8 3 10 1.2    ;# two OTA tail units and the cmfb tail
device ncas nfet_01v8_lvt 1 2 0.35
device pair nfet_01v8_lvt 2 3.36 5.6   ;# inp and inn, one source strip
device sense nfet_01v8_lvt 2 1.2 2      ;# sense and ref, one source strip
device pcas pfet_01v8 1 6 0.5
device loads pfet_01v8 4 7.92 1.98  ;# fingers n p p n, common centroid in the half
device diode pfet_01v8 1 7.92 1.98
device diodec pfet_01v8 1 3 0.5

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

# centre of the guard ring's bottom metal
array set half_height_of {tails 5.995 ncas 1.995 pair 2.675 sense 1.595 pcas 4.095 loads 5.055 diode 5.055 diodec 2.595}
proc ring {name y} {
    global devices half_height_of
    lassign $devices($name) kind
    if {[string match nfet* $kind]} {
        return [expr {$y - $half_height_of($name) + 0.21}]
    }
    return [expr {$y - $half_height_of($name) + 0.265}]
}

# ROUTING IN A HALF
# Metal 1 stays on the devices, metal 2 runs across, and each net has one metal-3 column.
# A pin is a via on a strip or pad, a metal-2 strap at that height to the net's column, and
# a via onto the column. Straps at one height never overlap, since every height below is
# given to one net per side.
array set column {
    vss 0.6 sense 1.4 ga 2.2 oa 3.0 ha 3.8 la 4.6 cmi 5.4 src 7.0 vdd 7.8
    vbp 14.5 tail 15.5 lb 18.3 topc 18.3 hb 19.1 ob 19.9 gb 20.7 cmo 21.5
}
array set reach {}

# metal 2 at (x, y) strapped to the net's column
proc column_pin {net x y} {
    global column reach
    strap $x $column($net) $y
    via2 $column($net) $y
    lappend reach($net) $y
}

proc pin {net x y} {
    via1 $x $y
    column_pin $net $x $y
}

proc columns {top} {
    global column reach
    foreach net [array names reach] {
        set ys [lsort -real $reach($net)]
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
        if {$net in {ga gb oa ob sense cmo cmi}} {set y2 $top}
        rect m3 [expr {$column($net) - 0.2}] [expr {$y1 - 0.2}] [expr {$column($net) + 0.2}] [expr {$y2 + 0.2}]
    }
    array unset reach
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

# a cascode at each side: strips outer (source) and inner (drain), the rings' nets and the
# height of the gates' via
proc cascodes {name y outer inner heights rings gate_y} {
    global x_left x_right
    lassign $outer outer_left outer_right
    lassign $inner inner_left inner_right
    lassign $heights outer_y inner_y
    lassign $rings ring_left ring_right
    place otacore_$name $x_left $y
    place otacore_$name $x_right $y
    pin $outer_left [strip $name $x_left 0] $outer_y
    pin $inner_left [strip $name $x_left 1] $inner_y
    pin $outer_right [strip $name $x_right 1] $outer_y
    pin $inner_right [strip $name $x_right 0] $inner_y
    pin $ring_left $x_left [ring $name $y]
    pin $ring_right $x_right [ring $name $y]
    gate $name $x_left $y $x_left $gate_y
    gate $name $x_right $y $x_right $gate_y
}

# HALF CELL
# Heights of the device rows and of the metal-2 buses that run through every half
set y_tails 7.5
set y_ncas 17.3
set y_pair 25.105
set y_sense 31.175
set y_pcas 42.895
set y_loads 53.455
set y_diodec 62.495
array set bus {vss 1.6 vg 14.3 vbn 19.9 vcm 35.3 vbp 47.5 vdd 66.6}
array set bus_width {vss 0.8 vg 0.6 vbn 0.6 vcm 0.6 vbp 0.6 vdd 0.8}

proc buses {} {
    global bus bus_width half_width
    foreach net [array names bus] {
        set h [expr {$bus_width($net) / 2}]
        rect m2 0 [expr {$bus($net) - $h}] $half_width [expr {$bus($net) + $h}]
    }
}

load otacore_half
set xc [expr {$half_width / 2}]
set x_left 5.36
set x_right 17.14
set x_loads 9.03
set x_diode 16.875
set x_diodec 18.01

# tails: strips src vss tail vss
place otacore_tails $xc $y_tails
pin src [strip tails $xc 0] 3.5
pin vss [strip tails $xc 1] 6.0
pin vss [strip tails $xc 3] 6.0
pin tail [strip tails $xc 2] 8.5
via1 $xc [ring tails $y_tails]
gate tails $xc $y_tails $xc $bus(vg)

# n cascodes: source outside, drain inside
cascodes ncas $y_ncas {la lb} {oa ob} {16.5 17.1} {vss vss} $bus(vbn)
# the generator's bottom gate pad of this short device is under metal 1's minimum area
foreach x [list $x_left $x_right] {
    rect m1 [expr {$x - 0.36}] [expr {$y_ncas - 1.39}] [expr {$x + 0.36}] [expr {$y_ncas - 1.16}]
}

# isolated p-wells: deep n-well, n-well ring tied to vdd, and a divider between the pair's
# well (body tail) and the common-mode sense pair's well (body src)
set well_bottom 20.6
set well_top 34.6
set well_left [expr {$xc - 8.5}]
set well_right [expr {$xc + 8.5}]
rect dnwell [expr {$well_left + 0.4}] [expr {$well_bottom + 0.4}] [expr {$well_right - 0.4}] [expr {$well_top - 0.4}]
rect nwell $well_left $well_bottom $well_right [expr {$well_bottom + 1.43}]
rect nwell $well_left [expr {$well_top - 1.43}] $well_right $well_top
rect nwell $well_left $well_bottom [expr {$well_left + 1.43}] $well_top
rect nwell [expr {$well_right - 1.43}] $well_bottom $well_right $well_top
rect nwell $well_left 28.18 $well_right 29.18
tap nsd nsc [expr {$well_left + 1.3}] 21.0 [expr {$well_right - 1.3}] 21.6
pin vdd $column(vdd) 21.3

# input pair: strips lown tail lowp, gates inp and inn
place otacore_pair $xc $y_pair
pin la [strip pair $xc 0] 23.8
pin tail [strip pair $xc 1] 24.6
pin lb [strip pair $xc 2] 25.4
pin tail $xc [ring pair $y_pair]
finger_gate pair $xc $y_pair 0 8.3 27.55
finger_gate pair $xc $y_pair 1 14.2 27.55
column_pin ga 8.3 27.55
column_pin gb 14.2 27.55

# common-mode sense pair: strips vdd src cmo, gates sense and vcm
place otacore_sense $xc $y_sense
pin vdd [strip sense $xc 0] 30.8
pin src [strip sense $xc 1] 31.5
pin cmo [strip sense $xc 2] 30.8
pin src $xc [ring sense $y_sense]
finger_gate sense $xc $y_sense 0 10.0 32.6
column_pin sense 10.0 32.6
finger_gate sense $xc $y_sense 1 12.4 $bus(vcm)

# p cascodes, each in its own n-well tied to its source
cascodes pcas $y_pcas {ha hb} {oa ob} {40.5 41.5} {ha hb} $bus(vbp)

# loads n p p n and the cmfb diode, on one n-well at vdd
place otacore_loads $x_loads $y_loads
place otacore_diode $x_diode $y_loads
rect nwell [expr {$x_loads + 5.3}] [expr {$y_loads - 5.055}] [expr {$x_diode - 1.9}] [expr {$y_loads + 5.055}]
pin ha [strip loads $x_loads 0] 50.2
strap [strip loads $x_loads 0] [strip loads $x_loads 4] 50.2
via1 [strip loads $x_loads 4] 50.2
pin hb [strip loads $x_loads 2] 51.2
pin vdd [strip loads $x_loads 1] 52.2
strap [strip loads $x_loads 1] [strip diode $x_diode 0] 52.2
via1 [strip loads $x_loads 3] 52.2
via1 [strip diode $x_diode 0] 52.2
pin topc [strip diode $x_diode 1] 53.2
pin vdd $x_loads [ring loads $y_loads]
strap $x_loads $x_diode [ring loads $y_loads]
via1 $x_diode [ring diode $y_loads]
gate loads $x_loads $y_loads 6.0 59.0
column_pin cmi 6.0 59.0
gate diode $x_diode $y_loads $x_diode 59.0
column_pin cmo $x_diode 59.0

# diode cascode in its own n-well tied to its source
place otacore_diodec $x_diodec $y_diodec
pin topc [strip diodec $x_diodec 0] 61.5
pin cmo [strip diodec $x_diodec 1] 62.5
pin topc $x_diodec [ring diodec $y_diodec]
gate diodec $x_diodec $y_diodec $x_diodec 65.5
column_pin vbp $x_diodec 65.5

buses
foreach net {vss vdd vbp} {
    column_pin $net $column($net) $bus($net)
}
columns $half_height

# DUMMY COLUMN
# The same devices at the same places, each shorted by metal 1 over the whole device and tied
# to vss or vdd, so that the outer halves see the same neighbours as the inner ones.
load otacore_dummy
proc dummy {name x y} {
    global half_height_of
    lassign [set ::devices($name)] kind nf w l
    place otacore_$name $x $y
    set hw [expr {[strip $name 0 $nf] + 0.6}]
    rect m1 [expr {$x - $hw}] [expr {$y - $half_height_of($name) + 0.1}] [expr {$x + $hw}] [expr {$y + $half_height_of($name) - 0.1}]
}
dummy tails $xc $y_tails
dummy ncas $x_left $y_ncas
dummy ncas $x_right $y_ncas
dummy pair $xc $y_pair
dummy sense $xc $y_sense
dummy pcas $x_left $y_pcas
dummy pcas $x_right $y_pcas
dummy loads $x_loads $y_loads
dummy diode $x_diode $y_loads
rect nwell [expr {$x_loads + 5.3}] [expr {$y_loads - 5.055}] [expr {$x_diode - 1.9}] [expr {$y_loads + 5.055}]
dummy diodec $x_diodec $y_diodec
# nfet spine to vss, pfet spine to vdd
rect m1 [expr {$xc - 0.4}] $bus(vss) [expr {$xc + 0.4}] [expr {$y_sense + 1.4}]
rect m1 $x_left [expr {$y_ncas - 0.4}] $x_right [expr {$y_ncas + 0.4}]
via1 $xc $bus(vss)
rect m1 [expr {$xc - 0.4}] [expr {$y_pcas - 3.9}] [expr {$xc + 0.4}] $bus(vdd)
rect m1 $x_left [expr {$y_pcas - 0.4}] $x_right [expr {$y_pcas + 0.4}]
rect m1 $x_loads [expr {$y_loads - 0.4}] $x_diodec [expr {$y_loads + 0.4}]
rect m1 [expr {$x_diodec - 0.4}] $y_loads [expr {$x_diodec + 0.4}] $y_diodec
via1 $xc $bus(vdd)
buses

# CORE
# Halves from left to right. The replica's six units sit at the centre and every unit, filter
# or replica, has its two halves at mirrored places, so each OTA's centroid is the core's centre.
load otacore
set order {x1 x2 x3 x4 x5 x6 x7 x8 x9 x10}
set halves {}
foreach unit $order {lappend halves [list $unit a]}
foreach unit [lreverse $order] {lappend halves [list $unit b]}

# port nets of each OTA: inp inn outp outn cmo cmi
array set ports {
    x1 {inp inn bpp bpn cmo_bp cmi_bp}
    x2 {bpp bpn lpp lpn cmo_lp cmi_lp}
    x3 {bpn bpp bpp bpn cmo_bp cmi_bp}
    x4 {lpn lpp bpp bpn cmo_bp cmi_bp}
}
foreach unit {x5 x6 x7 x8 x9 x10} {set ports($unit) {sp sn op on cmo_rep cmi_rep}}

# channel tracks, p and n side by side
set tracks {inp inn bpp bpn lpp lpn sp sn op on cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep}
set core_width [expr {($half_width) * ([llength $halves] + 2)}]
set track_base [expr {$half_height + 0.8}]
array set track_y {}
set index 0
foreach net $tracks {
    set track_y($net) [expr {$track_base + $index * $pitch_track}]
    rect m2 0 [expr {$track_y($net) - 0.2}] $core_width [expr {$track_y($net) + 0.2}]
    incr index
}
set core_height [expr {$track_base + $index * $pitch_track}]

place otacore_dummy 0 0
set x $half_width
foreach entry $halves {
    lassign $entry unit side
    lassign $ports($unit) inp inn outp outn cmo cmi
    set sense [expr {$side eq "a" ? $outp : $outn}]
    if {$side eq "a"} {
        place otacore_half $x 0
    } else {
        place otacore_half [expr {$x + $half_width}] 0 h
    }
    # stubs up to the tracks
    foreach {stub net} [list ga $inp gb $inn oa $outn ob $outp sense $sense cmo $cmo cmi $cmi] {
        set offset $column($stub)
        if {$side eq "b"} {set offset [expr {$half_width - $offset}]}
        set xs [expr {$x + $offset}]
        rect m3 [expr {$xs - 0.2}] [expr {$half_height - 0.2}] [expr {$xs + 0.2}] [expr {$track_y($net) + 0.2}]
        via2 $xs $track_y($net)
    }
    set x [expr {$x + $half_width}]
}
place otacore_dummy $x 0

# OUTER GUARD RING
# p+ taps around the whole core, the one substrate tie, joined to the vss bus at both ends
set gap 1.0
set ring_width 0.6
set x1 [expr {-$gap - $ring_width}]
set y1 [expr {-$gap - $ring_width}]
set x2 [expr {$core_width + $gap + $ring_width}]
set y2 [expr {$core_height + $gap + $ring_width}]
tap psd psc $x1 $y1 $x2 [expr {$y1 + $ring_width}]
tap psd psc $x1 [expr {$y2 - $ring_width}] $x2 $y2
tap psd psc $x1 $y1 [expr {$x1 + $ring_width}] $y2
tap psd psc [expr {$x2 - $ring_width}] $y1 $x2 $y2
set ring_mid [expr {$x1 + $ring_width / 2}]
rect m2 $ring_mid [expr {$bus(vss) - 0.4}] 0 [expr {$bus(vss) + 0.4}]
via1 $ring_mid $bus(vss)
set ring_mid [expr {$x2 - $ring_width / 2}]
rect m2 $core_width [expr {$bus(vss) - 0.4}] $ring_mid [expr {$bus(vss) + 0.4}]
via1 $ring_mid $bus(vss)

# PORTS
# labelled on metal 2 at the core's left edge, in the schematic's port order
set port_order {inp inn bpp bpn lpp lpn sp sn op on vcm vg vbn vbp cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep vdd vss}
set index 1
foreach net $port_order {
    if {[info exists track_y($net)]} {
        set y $track_y($net)
        set h 0.2
    } else {
        set y $bus($net)
        set h [expr {$bus_width($net) / 2}]
    }
    box values 0.2um [grid [expr {$y - $h}]]um 0.8um [grid [expr {$y + $h}]]um
    paint m2
    label $net c m2
    port make $index
    incr index
}

# OUTPUT
file mkdir [file dirname $out]
select top cell
gds write $out
quit -noprompt
