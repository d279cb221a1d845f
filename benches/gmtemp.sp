* gmtemp: the tuning loop alone (reference network, replica, R_ref, error amplifier), gm(T)/gm(27 C)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/refnet.spice
.include ../cells/ota.spice
.include ../cells/rref.spice
.include ../cells/erramp.spice

vvdd vdd 0 dc {vdd}
vvref vref_source 0 dc {vref}
rvref vref_source vref 1k
iibias bias_rail ibias dc 10u
vbias_rail bias_rail 0 dc {vdd}
ribias bias_rail ibias 10meg
vtrim4 trim4 0 dc {vdd} $ code 16
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0

* LOOP
xbias ibias nbg vcm vg vbn vbp 0 vdd 0 bias
xref vref trim0 trim1 trim2 trim3 trim4 0 vcm sp sn tp tn vdd 0 refnet
xreplica1 sp sn op on cmrep cmrep vcm vg vbn vbp vdd 0 ota
xreplica2 sp sn op on cmrep cmrep vcm vg vbn vbp vdd 0 ota
xreplica3 sp sn op on cmrep cmrep vcm vg vbn vbp vdd 0 ota
xreplica4 sp sn op on cmrep cmrep vcm vg vbn vbp vdd 0 ota
xreplica5 sp sn op on cmrep cmrep vcm vg vbn vbp vdd 0 ota
xreplica6 sp sn op on cmrep cmrep vcm vg vbn vbp vdd 0 ota
xrref op on 0 rref
xerr op on tp tn vg nbg 0 vdd 0 erramp
xcrp1 op 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrp2 op 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrp3 op 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrp4 op 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrp5 op 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrp6 op 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn1 on 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn2 on 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn3 on 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn4 on 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn5 on 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn6 on 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* GM PROBE, A COPY OF THE OTA ON THE LOOP'S VG WITH ITS OUTPUTS HELD AT VCM
* The outputs are held at a buffered copy of vcm. Returned to vcm itself, the probe's
* common-mode current entered the reference string and moved the step and the target.
xprobe probep proben outp outn cmprobe cmprobe vcm vg vbn vbp vdd 0 ota
vprobep probep vcm dc 0 ac 0.5
vproben proben vcm dc 0 ac -0.5
evcm vcmcopy 0 vcm 0 1
voutp outp vcmcopy dc 0
voutn outn vcmcopy dc 0

.control
set num_threads=1
option temp = 27
ac lin 1 1k 1k
let gm = real(i(voutp) - i(voutn))
let gm_us_27c = gm*1e6
print gm_us_27c
set reference = "$&gm"

option temp = -40
op
let vg_m40c_v = v(vg)
print vg_m40c_v
ac lin 1 1k 1k
let gm_drift_m40c_pct = 100*(real(i(voutp) - i(voutn))/$reference - 1)
print gm_drift_m40c_pct

option temp = 0
op
let vg_0c_v = v(vg)
print vg_0c_v
ac lin 1 1k 1k
let gm_drift_0c_pct = 100*(real(i(voutp) - i(voutn))/$reference - 1)
print gm_drift_0c_pct

option temp = 85
op
let vg_85c_v = v(vg)
print vg_85c_v
ac lin 1 1k 1k
let gm_drift_85c_pct = 100*(real(i(voutp) - i(voutn))/$reference - 1)
print gm_drift_85c_pct

option temp = 125
op
let vg_125c_v = v(vg)
print vg_125c_v
ac lin 1 1k 1k
let gm_drift_125c_pct = 100*(real(i(voutp) - i(voutn))/$reference - 1)
print gm_drift_125c_pct
.endc
.end
