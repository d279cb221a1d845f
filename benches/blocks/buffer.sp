* buffer: differential gain and -3 dB bandwidth of the output followers into the 5 pF pads
.param vcm=0.9

vvdd vdd 0 dc {vdd}

* REFERENCE DIODE
* The IBIAS source with 10 MOhm beside it, into a diode of the bias cell's size, as nbg sees it.
vrail rail 0 dc {vdd}
iibias rail nbias dc 10u
ribias rail nbias 10meg
xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BP AT ITS OPERATING POINT
* 20 kOhm a side is the damping OTA's 1/gm, which sets BP's resistance at f0.
vsourcep sourcep 0 dc {vcm} ac 0.5
vsourcen sourcen 0 dc {vcm} ac 0.5 180
rsourcep sourcep inp 20k
rsourcen sourcen inn 20k

xdut inp inn outp outn nbias vdd 0 buffer

* PADS
cpadp outp 0 5p
cpadn outn 0 5p

.control
set num_threads=1
op
let level = (v(outp) + v(outn)) / 2
print level
ac dec 100 100k 1g
let gain = db(v(outp, outn)) - db(v(inp, inn))
let flat = gain[0]
meas ac gain_db find gain at=2e6
meas ac bandwidth when gain=flat-3 fall=1
let bandwidth_mhz = bandwidth / 1e6
print gain_db bandwidth_mhz
.endc
.end
