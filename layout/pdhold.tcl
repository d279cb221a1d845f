# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pdhold.tcl
# Writes build/gds/pdhold.gds. Lengths are in um.

set out build/gds/pdhold.gds
set prefix pdhold
source layout/draw.tcl

# DEVICES
device hold nfet_01v8 1 0.42 0.5
device holdvcm nfet_01v8 1 1 0.5
device holdp pfet_01v8 1 0.42 0.5
device invp pfet_01v8 1 0.84 0.5
load pdhold

# NFET ROW
# Every nfet has its gate on pd and its source on vss: the inverter first, then the holds, whose
# drains run down on metal 3 to the ports. The wider VCM hold is raised so that its ring meets the
# others' vss line.
set pitch 3.0
set y 0.0
set y_pd [expr {$y + 1.6}]
set y_port_low -4.0
set nfets {pdb hold vg hold bpp hold bpn hold outp hold outn hold vcm holdvcm}
set y_vss [ring hold $y]
set index 0
foreach {net cell} $nfets {
    set x [expr {$index * $pitch}]
    set y_cell [expr {$y + [extent $cell] - [extent hold]}]
    place pdhold_$cell $x $y_cell
    gate $cell $x $y_cell $x $y_pd
    rect m1 [expr {$x - 0.245}] [lindex [pad $cell $y_cell] 0] [expr {$x + 0.245}] $y_pd

    # source and ring to the vss line
    via1 [expr {$x - 0.395}] $y
    via1 $x $y_vss
    rect m2 [expr {$x - 0.595}] $y_vss [expr {$x - 0.195}] $y
    strap [expr {$x - 0.395}] $x $y_vss

    # drain
    via1 [expr {$x + 0.395}] $y
    via2 [expr {$x + 0.395}] $y
    if {$net ne "pdb"} {
        stub [expr {$x + 0.395}] $y $y_port_low
        set port_x($net) [expr {$x + 0.395}]
    }
    incr index
}
set x_last [expr {($index - 1) * $pitch}]
strap 0 $x_last $y_pd
strap -0.4 $x_last $y_vss

# PFET ROW
# The inverter's pfet on pd, then the holds of the common-mode lines on pdb, drains up on metal 3.
# One n-well at vdd covers the row.
set y_p 6.0
set y_pdb [expr {$y_p + 2.8}]
set y_pd_p [expr {$y_p + 2.0}]
set y_port_high [expr {$y_p + 5.0}]
set y_vdd [ring invp $y_p]
set pfets {pdb invp cmo_bp holdp cmo_lp holdp cmo_rep holdp}
set index 0
foreach {net cell} $pfets {
    set x [expr {$index * $pitch}]
    set y_cell [expr {$y_p + [extent $cell] - [extent invp]}]
    place pdhold_$cell $x $y_cell
    set y_gate [expr {$net eq "pdb" ? $y_pd_p : $y_pdb}]
    gate $cell $x $y_cell $x $y_gate
    rect m1 [expr {$x - 0.245}] [lindex [pad $cell $y_cell] 0] [expr {$x + 0.245}] $y_gate

    # source and ring to the vdd line; the narrow holds take both vias at mid-height
    set y_drain [expr {$cell eq "invp" ? $y_p + 0.25 : $y_cell}]
    set y_source [expr {$cell eq "invp" ? $y_p - 0.3 : $y_cell}]
    via1 [expr {$x + 0.395}] $y_source
    via1 $x $y_vdd
    strap $x [expr {$x + 0.395}] $y_vdd
    rect m2 [expr {$x + 0.195}] $y_vdd [expr {$x + 0.595}] $y_source

    # drain
    via1 [expr {$x - 0.395}] $y_drain
    if {$net ne "pdb"} {
        via2 [expr {$x - 0.395}] $y_drain
        stub [expr {$x - 0.395}] $y_drain $y_port_high
        set port_x($net) [expr {$x - 0.395}]
    }
    incr index
}
set x_last_p [expr {($index - 1) * $pitch}]
strap 0 [expr {$x_last_p + 0.4}] $y_vdd
strap [expr {0.395}] $x_last_p $y_pdb
rect nwell -1.23 [expr {$y_p - [extent invp]}] [expr {$x_last_p + 1.23}] [expr {$y_p + [extent invp]}]

# INVERTER
# pdb from the nfet's drain up to the pfet's drain and the holds' gate line; pd from the nfet gate
# line up to the pfet's gate.
stub 0.395 $y $y_pdb
via2 0.395 $y_pdb
strap -0.395 0.395 [expr {$y_p + 0.25}]
via2 0.395 [expr {$y_p + 0.25}]
set x_pd -1.8
strap $x_pd 0 $y_pd
via2 $x_pd $y_pd
strap $x_pd 0 $y_pd_p
via2 $x_pd $y_pd_p
stub $x_pd $y_port_low $y_pd_p
set port_x(pd) $x_pd

# OUTER GUARD RING
# p+ taps around the cell, the one substrate tie, joined to the vss line
set ring_width 0.6
set x1 -4.0
set x2 [expr {$x_last + 3.0}]
set y1 [expr {$y_port_low - 1.5}]
set y2 [expr {$y_port_high + 1.5}]
outer_ring $x1 $y1 $x2 $y2 $ring_width
via1 [expr {$x1 + $ring_width / 2}] $y_vss
strap [expr {$x1 + $ring_width / 2}] -0.4 $y_vss

# PORTS
# in the schematic's order, at the ends of the metal-3 columns and on the supply lines
set index 1
foreach net {pd vg bpp bpn outp outn vcm cmo_bp cmo_lp cmo_rep vdd vss} {
    switch $net {
        vdd {
            box values [grid [expr {$x_last_p}]]um [grid [expr {$y_vdd - 0.2}]]um [grid [expr {$x_last_p + 0.4}]]um [grid [expr {$y_vdd + 0.2}]]um
            label $net c m2
        }
        vss {
            box values -3.0um [grid [expr {$y_vss - 0.2}]]um -2.6um [grid [expr {$y_vss + 0.2}]]um
            label $net c m2
        }
        default {
            set x $port_x($net)
            set y_end [expr {$net in {cmo_bp cmo_lp cmo_rep} ? $y_port_high : $y_port_low}]
            box values [grid [expr {$x - 0.2}]]um [grid [expr {$y_end - 0.2}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y_end + 0.2}]]um
            label $net c m3
        }
    }
    port make $index
    incr index
}

# OUTPUT
write_gds $out
