* model block: the output buffers into the 5 pF pads, and the capacitor array and wiring on BP and LP, with
* the FSEL bank switched by bank
.param vcm=0.9 bank=0

vvdd vdd 0 dc {vdd}
iibias vdd ibias dc 10u
xbias ibias nbg vcmn vg vbn vbp 0 vdd 0 bias
vvcm vcmn 0 dc {vcm}
vvg vg 0 dc 0.6

vdbp dbp 0 dc 0 ac 1
ebpp bpp vcmn dbp 0 0.5
ebpn bpn vcmn dbp 0 -0.5
vdlp dlp 0 dc 0 ac 1
elpp lpp vcmn dlp 0 0.5
elpn lpn vcmn dlp 0 -0.5

xbuf bpp bpn outp outn nbg vdd 0 buffer
vfsel fsel 0 dc {bank*vdd}
* the replica's load and the tail low-pass, held at their working levels
vop op 0 dc {vcm}
von on 0 dc {vcm}
vvgl vgl 0 dc 0.6
xloads bpp bpn lpp lpn outp outn op on vgl vgfl fsel vdd 0 ipcore_loads
* the power-down holds' junctions, released
xhold 0 vgh bpp bpn outp outn vcmn cmh_bp cmh_lp cmh_rep vdd 0 pdhold
rvgh vgh 0 1meg
cpadp outp 0 5p
cpadn outn 0 5p
.end
