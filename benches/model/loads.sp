* model block: the output buffers into the 5 pF pads, and the MIM and wiring loads of BP and LP
.param vcm=0.9

vvdd vdd 0 dc {vdd}
iibias vdd ibias dc 10u
xbias ibias vcmn vg vbn vbp vdd 0 bias
vvcm vcmn 0 dc {vcm}
vvg vg 0 dc 0.6

vdbp dbp 0 dc 0 ac 1
ebpp bpp vcmn dbp 0 0.5
ebpn bpn vcmn dbp 0 -0.5
vdlp dlp 0 dc 0 ac 1
elpp lpp vcmn dlp 0 0.5
elpn lpn vcmn dlp 0 -0.5

xbuf bpp bpn outp outn ibias vdd 0 buffer
xloads bpp bpn lpp lpn outp outn 0 ipcore_loads
cpadp outp 0 5p
cpadn outn 0 5p
.end
