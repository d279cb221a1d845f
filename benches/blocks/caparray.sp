* caparray: C2/C1 a side against the plates' own ratio, and the FSEL bank's share of BP and LP
.param bank=0

vvdd vdd 0 dc {vdd}
vfsel fsel 0 dc {bank*vdd}
vvg vg 0 dc 0.6
vop op 0 dc 0.9
von on 0 dc 0.9
vbpp bpp 0 dc 0.9 ac 1
vbpn bpn 0 dc 0.9 ac 1
vlpp lpp 0 dc 0.9 ac 1
vlpn lpn 0 dc 0.9 ac 1
xdut bpp bpn lpp lpn op on vg vgf fsel vdd 0 caparray

* REFERENCE PLATES
* Four C2 units and one C1 unit alone, unwired, at the same corner
vc2 c2 0 dc 0.9 ac 1
vc1 c1 0 dc 0.9 ac 1
xc2a c2 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84
xc2b c2 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84
xc2c c2 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84
xc2d c2 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84
xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=25.98

.control
set num_threads=1
* Every node is driven with the same AC voltage, so each source sees only its node's capacitance to
* ground, with the lead resistor in series on BP.
ac lin 1 2meg 2meg
let w = 2*pi*2e6
let plates = imag(1/i(vc1))/imag(1/i(vc2))
let c2_c1_p = imag(1/i(vlpp))/imag(1/i(vbpp))
let c2_c1_n = imag(1/i(vlpn))/imag(1/i(vbpn))
let c2_c1_error_pct = 100*max(abs(c2_c1_p/plates - 1), abs(c2_c1_n/plates - 1))
let c_bp_pf = -1e12/(w*imag(1/i(vbpp)))
let c_lp_pf = -1e12/(w*imag(1/i(vlpp)))
print plates c2_c1_p c2_c1_n c2_c1_error_pct

* FSEL = 1: each node's capacitance over its own at FSEL = 0
alterparam bank=1
reset
ac lin 1 2meg 2meg
let bank_bp = (-1e12/(ac1.w*imag(1/i(vbpp))))/ac1.c_bp_pf
let bank_lp = (-1e12/(ac1.w*imag(1/i(vlpp))))/ac1.c_lp_pf
print bank_bp bank_lp
.endc
.end
