* model block: the OTA core with its ports held, on its own bias at a forced Vg
* Every differential drive is one source through a pair of VCVS, so one source carries the
* .noise input and each port's current reads as the difference of two branches.
.param vcm=0.9 vgate=0.6 step=0.05 hold=1m select0=0 select1=0

vvdd vdd 0 dc {vdd}
iibias vdd ibias dc 10u
xbias ibias nbg vcmn vg vbn vbp 0 vdd 0 bias
vvcm vcmn 0 dc {vcm}
vvg vg 0 dc {vgate}

* Q SETTING, QSEL[1:0] at static levels
vqsel0 qsel0 0 dc {select0*vdd}
vqsel1 qsel1 0 dc {select1*vdd}

* REPLICA: THE STEP IN, OUTPUTS HELD AT VCM
vstep step 0 dc {step}
esp sp vcmn step 0 0.5
esn sn vcmn step 0 -0.5
vop op vcmn dc 0
von on vcmn dc 0

* FILTER: INPUT, BP AND LP DRIVEN ABOUT VCM
vdin din 0 dc 0 ac 0
einp inp vcmn din 0 0.5
einn inn vcmn din 0 -0.5
vdbp dbp 0 dc 0 ac 0
ebpp bpp vcmn dbp 0 0.5
ebpn bpn vcmn dbp 0 -0.5
* LP is held through {hold}; a large value frees it for OTA2's noise
vdlp dlp 0 dc 0 ac 0
elpp lpp_drive vcmn dlp 0 0.5
elpn lpn_drive vcmn dlp 0 -0.5
rlpp lpp_drive lpp {hold}
rlpn lpn_drive lpn {hold}

xcore inp inn bpp bpn lpp lpn sp sn op on vcmn vg vg vbn vbp cmbp cmbp cmlp cmlp cmrep cmrep qsel0 qsel1 vdd 0 otacore
.end
