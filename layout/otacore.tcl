# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/otacore.tcl
# Writes build/gds/otacore.gds. Lengths are in um.

set out build/gds/otacore.gds

# HALF GRID
# Every OTA is two mirrored halves (cells/ota.spice), and OTA1 and OTA3 are four single halves.
# A half is one column, 22.5 wide, with its devices stacked from vss at the bottom to vdd at the
# top. The core is a row of 24 halves with a dummy column at each end, the port nets run in a
# channel above the row, and the Q setting's logic sits beyond the right end.
set half_width 22.5
set half_height 74.26
set pitch_track 0.8

# DRAWING HELPERS
set prefix otacore
source layout/draw.tcl

# DEVICES
device tails nfet_01v8 3 15 0.6    ;# two OTA tail units and the cmfb tail
device ncas nfet_01v8_lvt 2 2 0.35  ;# a cascode and its dump device, one source strip
device pair nfet_01v8_lvt 2 3.52 5.6   ;# inp and inn, one source strip
device sense nfet_01v8_lvt 2 1.2 2      ;# sense and ref, one source strip
device pcas pfet_01v8 1 6 0.5
device loads pfet_01v8 4 7.92 1.98  ;# fingers n p p n, common centroid in the half
device diode pfet_01v8 1 7.92 1.98
device diodec pfet_01v8 1 3 0.5
device logicn nfet_01v8 1 0.42 0.5
device logiclvt nfet_01v8_lvt 1 0.42 0.5
device logicp pfet_01v8 1 0.84 0.5

# The generator's bottom gate pads of the short cascode are under metal 1's minimum area.
# Each is widened outwards, away from the other finger's pad, which is on another net.
load otacore_ncas
rect m1 -0.62 -1.39 -0.165 -1.16
rect m1 0.165 -1.39 0.62 -1.16

# ROUTING IN A HALF
# Metal 1 stays on the devices, metal 2 runs across, and each net has one metal-3 column.
# A pin is a via on a strip or pad, a metal-2 strap at that height to the net's column, and
# a via onto the column. Straps at one height never overlap, since every height below is
# given to one net per side. The tail gate and the three cascode gate lines have columns of
# their own, which the core joins to a bus or takes up to a channel track half by half.
array set column {
    vss 0.6 sense 1.4 ga 2.2 oa 3.0 ha 3.8 la 4.6 cmi 5.4 src 7.0 vdd 7.8
    casn 9.4 dump 10.2 tg 12.2 casp 13.0
    tail 15.5 lb 18.3 topc 18.3 hb 19.1 ob 19.9 gb 20.7 cmo 21.5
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
        stub $column($net) $y1 $y2
    }
    array unset reach
}

# HALF CELL
# Heights of the device rows and of the metal-2 buses that run through every half
set y_tails 10.0
set y_ncas 24.0
set y_pair 31.885
set y_sense 38.035
set y_pcas 49.755
set y_loads 60.315
set y_diodec 69.355
array set bus {vss 1.6 vg 19.8 vgf 20.6 vbn 21.4 vcm 42.16 vbp 72.36 vdd 73.46}
array set bus_width {vss 0.8 vg 0.6 vgf 0.6 vbn 0.6 vcm 0.6 vbp 0.6 vdd 0.8}

# heights of the gate lines' straps, and where each column may meet its bus
set y_tg 19.0
set y_casn 25.8
set y_dump 26.5
set y_casp 54.36
set y_ring_ncas [ring ncas $y_ncas]
array set line_top [list casn $y_casn dump $y_dump casp $bus(vbp)]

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
gate tails $xc $y_tails $xc $y_tg
column_pin tg $xc $y_tg
lappend reach(tg) $bus(vgf)

# n cascodes and dump devices: strips out, low, vdd on the left and vdd, low, out on the right
place otacore_ncas $x_left $y_ncas
place otacore_ncas $x_right $y_ncas
pin oa [strip ncas $x_left 0] [expr {$y_ncas - 0.8}]
pin la [strip ncas $x_left 1] [expr {$y_ncas - 0.1}]
pin ob [strip ncas $x_right 2] [expr {$y_ncas - 0.8}]
pin lb [strip ncas $x_right 1] [expr {$y_ncas - 0.1}]
pin vdd [strip ncas $x_left 2] [expr {$y_ncas + 0.6}]
via1 [strip ncas $x_right 0] [expr {$y_ncas + 0.6}]
strap $column(vdd) [strip ncas $x_right 0] [expr {$y_ncas + 0.6}]
pin vss $x_left $y_ring_ncas
pin vss $x_right $y_ring_ncas

finger_gate ncas $x_left $y_ncas 0 [expr {$x_left - 0.32}] $y_casn
finger_gate ncas $x_right $y_ncas 1 [expr {$x_right + 0.32}] $y_casn
column_pin casn [expr {$x_left - 0.32}] $y_casn
strap $column(casn) [expr {$x_right + 0.32}] $y_casn
lappend reach(casn) $bus(vbn)

finger_gate ncas $x_left $y_ncas 1 [expr {$x_left + 0.32}] $y_dump
finger_gate ncas $x_right $y_ncas 0 [expr {$x_right - 0.32}] $y_dump
column_pin dump [expr {$x_left + 0.32}] $y_dump
strap $column(dump) [expr {$x_right - 0.32}] $y_dump
lappend reach(dump) $y_ring_ncas

# isolated p-wells: deep n-well, n-well ring tied to vdd, and a divider between the pair's
# well (body tail) and the common-mode sense pair's well (body src)
set well_bottom 27.3
set well_top 41.46
set well_left [expr {$xc - 8.5}]
set well_right [expr {$xc + 8.5}]
rect dnwell [expr {$well_left + 0.4}] [expr {$well_bottom + 0.4}] [expr {$well_right - 0.4}] [expr {$well_top - 0.4}]
rect nwell $well_left $well_bottom $well_right [expr {$well_bottom + 1.43}]
rect nwell $well_left [expr {$well_top - 1.43}] $well_right $well_top
rect nwell $well_left $well_bottom [expr {$well_left + 1.43}] $well_top
rect nwell [expr {$well_right - 1.43}] $well_bottom $well_right $well_top
rect nwell $well_left 35.04 $well_right 36.04
tap nsd nsc [expr {$well_left + 1.3}] [expr {$well_bottom + 0.4}] [expr {$well_right - 1.3}] [expr {$well_bottom + 1.0}]
pin vdd $column(vdd) [expr {$well_bottom + 0.7}]

# input pair: strips lown tail lowp, gates inp and inn
place otacore_pair $xc $y_pair
pin la [strip pair $xc 0] [expr {$y_pair - 1.305}]
pin tail [strip pair $xc 1] [expr {$y_pair - 0.505}]
pin lb [strip pair $xc 2] [expr {$y_pair + 0.295}]
pin tail $xc [ring pair $y_pair]
finger_gate pair $xc $y_pair 0 8.3 [expr {$y_pair + 2.525}]
finger_gate pair $xc $y_pair 1 14.2 [expr {$y_pair + 2.525}]
column_pin ga 8.3 [expr {$y_pair + 2.525}]
column_pin gb 14.2 [expr {$y_pair + 2.525}]

# common-mode sense pair: strips vdd src cmo, gates sense and vcm
place otacore_sense $xc $y_sense
pin vdd [strip sense $xc 0] [expr {$y_sense - 0.375}]
pin src [strip sense $xc 1] [expr {$y_sense + 0.325}]
pin cmo [strip sense $xc 2] [expr {$y_sense - 0.375}]
pin src $xc [ring sense $y_sense]
finger_gate sense $xc $y_sense 0 10.0 [expr {$y_sense + 1.425}]
column_pin sense 10.0 [expr {$y_sense + 1.425}]
finger_gate sense $xc $y_sense 1 12.4 $bus(vcm)

# p cascodes, each in its own n-well tied to its source
foreach {x outer inner outer_strip inner_strip} [list $x_left ha oa 0 1 $x_right hb ob 1 0] {
    place otacore_pcas $x $y_pcas
    pin $outer [strip pcas $x $outer_strip] [expr {$y_pcas - 2.395}]
    pin $inner [strip pcas $x $inner_strip] [expr {$y_pcas - 1.395}]
    pin $outer $x [ring pcas $y_pcas]
    gate pcas $x $y_pcas $x $y_casp
}
column_pin casp $x_left $y_casp
strap $column(casp) $x_right $y_casp
lappend reach(casp) $bus(vbp)

# loads n p p n and the cmfb diode, on one n-well at vdd
place otacore_loads $x_loads $y_loads
place otacore_diode $x_diode $y_loads
rect nwell [expr {$x_loads + 5.3}] [expr {$y_loads - 5.055}] [expr {$x_diode - 1.9}] [expr {$y_loads + 5.055}]
set y [expr {$y_loads - 3.255}]
pin ha [strip loads $x_loads 0] $y
strap [strip loads $x_loads 0] [strip loads $x_loads 4] $y
via1 [strip loads $x_loads 4] $y
pin hb [strip loads $x_loads 2] [expr {$y + 1.0}]
pin vdd [strip loads $x_loads 1] [expr {$y + 2.0}]
strap [strip loads $x_loads 1] [strip diode $x_diode 0] [expr {$y + 2.0}]
via1 [strip loads $x_loads 3] [expr {$y + 2.0}]
via1 [strip diode $x_diode 0] [expr {$y + 2.0}]
pin topc [strip diode $x_diode 1] [expr {$y + 3.0}]
pin vdd $x_loads [ring loads $y_loads]
strap $x_loads $x_diode [ring loads $y_loads]
via1 $x_diode [ring diode $y_loads]
gate loads $x_loads $y_loads 6.0 [expr {$y_loads + 5.545}]
column_pin cmi 6.0 [expr {$y_loads + 5.545}]
gate diode $x_diode $y_loads $x_diode [expr {$y_loads + 5.545}]
column_pin cmo $x_diode [expr {$y_loads + 5.545}]

# diode cascode in its own n-well tied to its source, gate on the vbp bus
place otacore_diodec $x_diodec $y_diodec
pin topc [strip diodec $x_diodec 0] [expr {$y_diodec - 0.995}]
pin cmo [strip diodec $x_diodec 1] [expr {$y_diodec + 0.005}]
pin topc $x_diodec [ring diodec $y_diodec]
gate diodec $x_diodec $y_diodec $x_diodec $bus(vbp)

buses
foreach net {vss vdd} {
    column_pin $net $column($net) $bus($net)
}
columns $half_height

# DUMMY COLUMN
# The same devices at the same places, each shorted by metal 1 over the whole device and tied
# to vss or vdd, so that the outer halves see the same neighbours as the inner ones.
load otacore_dummy
proc dummy {name x y} {
    lassign [set ::devices($name)] kind nf w l
    place otacore_$name $x $y
    set hw [expr {[strip $name 0 $nf] + 0.6}]
    set hh [expr {[extent $name] - 0.1}]
    rect m1 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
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
# Halves from left to right: OTA, the output its common-mode side senses, and the group of
# gate lines (b and c are switched by the Q setting, - is vbn, vbp and vss). The left twelve
# are drawn as is and the right twelve mirrored, and each OTA's halves sit at mirrored places,
# so every OTA's centroid is the core's centre. x1a and x3a, the only halves that drive at
# Q = 4, are next to the centre.
load otacore
set row {
    {x1 p c} {x3 p c} {x2 p -} {x4 p -} {x5 p -} {x6 p -} {x7 p -} {x8 p -} {x9 p -} {x10 p -}
    {x1 n b} {x3 p -} {x3 n b} {x1 p -}
    {x10 n -} {x9 n -} {x8 n -} {x7 n -} {x6 n -} {x5 n -} {x4 n -} {x2 n -} {x3 n c} {x1 n c}
}

# port nets of each OTA: inp inn outp outn cmo cmi
array set ports {
    x1 {inp inn bpp bpn cmo_bp cmi_bp}
    x2 {bpp bpn lpp lpn cmo_lp cmi_lp}
    x3 {bpn bpp bpp bpn cmo_bp cmi_bp}
    x4 {lpn lpp bpp bpn cmo_bp cmi_bp}
}
foreach unit {x5 x6 x7 x8 x9 x10} {set ports($unit) {sp sn op on cmo_rep cmi_rep}}

# channel tracks, p and n side by side, then the switched gate lines
set tracks {
    inp inn bpp bpn lpp lpn sp sn op on cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep
    casn_b casp_b dump_b casn_c casp_c dump_c
}
set core_width [expr {$half_width * ([llength $row] + 2)}]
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
set position 0
foreach entry $row {
    lassign $entry unit side group
    lassign $ports($unit) inp inn outp outn cmo cmi
    set sense [expr {$side eq "p" ? $outp : $outn}]
    set mirrored [expr {$position >= [llength $row] / 2}]
    if {$mirrored} {
        place otacore_half [expr {$x + $half_width}] 0 h
    } else {
        place otacore_half $x 0
    }
    set at {}
    foreach net [array names column] {
        set offset $column($net)
        if {$mirrored} {set offset [expr {$half_width - $offset}]}
        dict set at $net [expr {$x + $offset}]
    }

    # stubs up to the tracks
    foreach {name net} [list ga $inp gb $inn oa $outn ob $outp sense $sense cmo $cmo cmi $cmi] {
        stub [dict get $at $name] $half_height $track_y($net)
        via2 [dict get $at $name] $track_y($net)
    }

    # tail gate on vgf in the filter, on vg in the replica
    set tail_net [expr {$unit in {x1 x2 x3 x4} ? "vgf" : "vg"}]
    via2 [dict get $at tg] $bus($tail_net)

    # gate lines
    if {$group eq "-"} {
        via2 [dict get $at casn] $bus(vbn)
        via2 [dict get $at casp] $bus(vbp)
        via2 [dict get $at dump] $y_ring_ncas
    } else {
        foreach line {casn casp dump} {
            stub [dict get $at $line] $line_top($line) $track_y(${line}_$group)
            via2 [dict get $at $line] $track_y(${line}_$group)
        }
    }
    set x [expr {$x + $half_width}]
    incr position
}
place otacore_dummy $x 0

# Q SETTING
# The logic (cells/qsel.spice) is placed beyond the right dummy, its nfets in one stack and its
# pfets in another. Net columns stand left of the nfets (supplies and bias lines), between the
# stacks (logic nets and gate lines) and right of the pfets. The pfet rows sit 1.55 above the
# nfet rows, so that straps reaching the middle columns from both sides never meet.
set logic_x [expr {$core_width + 1.5}]
set logic_columns {
    vbn 0.4 vss 1.2 vbp 2.0
    casn_b 6.6 casp_b 7.4 dump_b 8.2 casn_c 9.0 casp_c 9.8 dump_c 10.6
    select0n 11.4 select1n 12.2 quarter 13.0 enb 13.8 double 14.6 doublen 15.4
    qsel0 16.2 qsel1 17.0 vdd 17.8
    vdd_right 22.4 quarterm 23.2 doublem 24.0 vbn_right 24.8
}
# the logic's own columns, in place of the half's
array unset column
foreach {net offset} $logic_columns {
    set column($net) [expr {$logic_x + $offset}]
}
set x_logicn [expr {$logic_x + 4.2}]
set x_logicp [expr {$logic_x + 20.2}]
set logic_width 25.6
set pitch_logic 3.2

# name, left strip, gate, right strip
set logic_nfets {
    inv0n vss qsel0 select0n
    inv1n vss qsel1 select1n
    quartern1 vss select1n quarter
    quartern2 vss qsel0 quarter
    enbn vss quarter enb
    doublen1 vss select0n double
    doublen2 vss qsel1 double
    doubleinvn vss double doublen
    bcasnn vbn enb casn_b
    bcasnoff vss quarter casn_b
    bdumpn vbn quarter dump_b
    bdumpoff vss enb dump_b
    bcaspn vbp enb casp_b
    ccasnn vbn double casn_c
    ccasnoff vss doublen casn_c
    cdumpn vbn doublen dump_c
    cdumpoff vss double dump_c
    ccaspn vbp double casp_c
}
set logic_pfets {
    inv0p select0n qsel0 vdd_right
    inv1p select1n qsel1 vdd_right
    quarterp1 vdd select1n quarterm
    quarterp2 quarter qsel0 quarterm
    enbp enb quarter vdd_right
    doublep1 vdd select0n doublem
    doublep2 double qsel1 doublem
    doubleinvp doublen double vdd_right
    bcasnp casn_b quarter vbn_right
    bdumpp dump_b enb vbn_right
    bcaspoff casp_b enb vdd_right
    ccasnp casn_c doublen vbn_right
    cdumpp dump_c double vbn_right
    ccaspoff casp_c double vdd_right
}
set lvt_names {bcasnn bdumpn bcaspn ccasnn cdumpn ccaspn}

# The via sits just above the pad, so the riser is as wide as the pad to leave no notch.
proc logic_gate {name x y y_via} {
    gate $name $x $y $x $y_via
    rect m1 [expr {$x - 0.245}] [lindex [pad $name $y] 0] [expr {$x + 0.245}] $y_via
}

set y 4.0
foreach {name left gate_net right} $logic_nfets {
    set cell [expr {$name in $lvt_names ? "logiclvt" : "logicn"}]
    place otacore_$cell $x_logicn $y
    pin $left [strip $cell $x_logicn 0] $y
    pin $right [strip $cell $x_logicn 1] $y
    pin vss $x_logicn [ring $cell $y]
    logic_gate $cell $x_logicn $y [expr {$y + 0.8}]
    column_pin $gate_net $x_logicn [expr {$y + 0.8}]
    set y [expr {$y + $pitch_logic}]
}

set y 5.55
set y_first $y
foreach {name left gate_net right} $logic_pfets {
    place otacore_logicp $x_logicp $y
    pin $left [strip logicp $x_logicp 0] $y
    pin $right [strip logicp $x_logicp 1] $y
    pin vdd_right $x_logicp [ring logicp $y]
    logic_gate logicp $x_logicp $y [expr {$y + 1.05}]
    column_pin $gate_net $x_logicp [expr {$y + 1.05}]
    set y [expr {$y + $pitch_logic}]
}
set y [expr {$y - $pitch_logic}]
rect nwell [expr {$x_logicp - 1.23}] [expr {$y_first - 1.515}] [expr {$x_logicp + 1.23}] [expr {$y + 1.515}]

# supplies and bias lines from the core's buses, and the columns' joins
set logic_right [expr {$logic_x + $logic_width}]
rect m2 $core_width [expr {$bus(vbn) - 0.3}] [expr {$column(vbn) + 0.2}] [expr {$bus(vbn) + 0.3}]
via2 $column(vbn) $bus(vbn)
lappend reach(vbn) $bus(vbn)
rect m2 $core_width [expr {$bus(vbp) - 0.3}] [expr {$column(vbp) + 0.2}] [expr {$bus(vbp) + 0.3}]
via2 $column(vbp) $bus(vbp)
lappend reach(vbp) $bus(vbp)
via2 $column(vss) $bus(vss)
lappend reach(vss) $bus(vss)
rect m2 $core_width [expr {$bus(vdd) - 0.4}] [expr {$column(vdd_right) + 0.2}] [expr {$bus(vdd) + 0.4}]
foreach net {vdd vdd_right} {
    via2 $column($net) $bus(vdd)
    lappend reach($net) $bus(vdd)
}
set y_join 70.0
column_pin vbn_right $column(vbn) $y_join
via2 $column(vbn) $y_join
lappend reach(vbn) $y_join

# gate lines up to their tracks, logic inputs up to their labels
foreach net {casn_b casp_b dump_b casn_c casp_c dump_c} {
    rect m2 $core_width [expr {$track_y($net) - 0.2}] [expr {$column($net) + 0.2}] [expr {$track_y($net) + 0.2}]
    via2 $column($net) $track_y($net)
    lappend reach($net) $track_y($net)
}
set y_label 66.0
foreach net {qsel0 qsel1} {
    lappend reach($net) $y_label
}
columns 0

# OUTER GUARD RING
# p+ taps around the whole core, the one substrate tie, joined to the vss bus at both ends
set gap 1.0
set ring_width 0.6
set x1 [expr {-$gap - $ring_width}]
set y1 [expr {-$gap - $ring_width}]
set x2 [expr {$logic_right + $gap + $ring_width}]
set y2 [expr {$core_height + $gap + $ring_width}]
outer_ring $x1 $y1 $x2 $y2 $ring_width
set ring_mid [expr {$x1 + $ring_width / 2}]
rect m2 $ring_mid [expr {$bus(vss) - 0.4}] 0 [expr {$bus(vss) + 0.4}]
via1 $ring_mid $bus(vss)
set ring_mid [expr {$x2 - $ring_width / 2}]
rect m2 $core_width [expr {$bus(vss) - 0.4}] $ring_mid [expr {$bus(vss) + 0.4}]
via1 $ring_mid $bus(vss)

# PORTS
# in the schematic's port order: on metal 2 at the core's left edge, and the two logic
# inputs on metal 3 at the top of their columns
set port_order {
    inp inn bpp bpn lpp lpn sp sn op on vcm vg vgf vbn vbp
    cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep qsel0 qsel1 vdd vss
}
set index 1
foreach net $port_order {
    if {$net in {qsel0 qsel1}} {
        set x $column($net)
        box values [grid [expr {$x - 0.2}]]um [grid [expr {$y_label - 0.6}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y_label + 0.2}]]um
        paint m3
        label $net c m3
    } else {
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
    }
    port make $index
    incr index
}

# OUTPUT
write_gds $out
