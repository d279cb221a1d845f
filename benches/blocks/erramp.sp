* erramp: open-loop DC gain from the replica's pair to Vg, at the loop's operating point
.param vcm_replica=0.90 vcm_target=0.99 step=51.4m

vvdd vdd 0 dc {vdd}
vpd pd 0 dc 0

* BIAS
* The IBIAS current into a diode of the bias cell's size, as nbg sees it.
iibias vdd nbias dc 10u
xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUTS
* op and on come from the replica's outputs across R_ref (3.3 kOhm a side), tp and tn from the
* string's target taps (about 20 kOhm). The servo below adds its correction to tp.
vop sop 0 dc {vcm_replica + step/2} ac 0.5
von son 0 dc {vcm_replica - step/2} ac 0.5 180
rop sop op 3.3k
ron son on 3.3k
etp stp 0 vol='vcm_target + step/2 - v(servo)'
vtn stn 0 dc {vcm_target - step/2}
rtp stp tp 20k
rtn stn tn 20k

xdut op on tp tn vg nbias pd vdd 0 erramp

* VG LOAD
* The replica's 36 tail units and the low-pass to the filter tails, as the capacitor array holds it
xtails 0 vg 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.6 m=36 ad=4.35 as=4.35 pd=30.58 ps=30.58
xlowpass1 vg vgf_mid 0 sky130_fd_pr__res_high_po w=0.69 l=265.33
xlowpass2 vgf_mid vgf 0 sky130_fd_pr__res_high_po w=0.69 l=265.33
xplate1 vgf 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xplate2 vgf 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xplate3 vgf 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* SERVO
* Holds Vg at the gate voltage of a tail unit carrying its nominal 2.5 uA. Its filter corner is
* near 1e-13 Hz, so at the measuring frequency the loop is open and Vg sees only the load above.
iunit vdd gate_unit dc 2.5u
xunit gate_unit gate_unit 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.6 ad=4.35 as=4.35 pd=30.58 ps=30.58
eerror error 0 vg gate_unit 1
rservo error servo 1g
cservo servo 0 1k

.control
set num_threads=1
op
let vg_v = v(vg)
let correction_mv = 1e3 * v(servo)
print vg_v correction_mv
* The Miller plates put the dominant pole near 0.4 Hz, so the gain is read at 10 mHz, where it is
* within 0.05 dB of its DC value.
ac lin 1 10m 10m
let gain_db = db(mag(v(vg)) / mag(v(op, on)))
print gain_db
.endc
.end
