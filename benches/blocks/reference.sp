* reference: target-to-step ratio k of the reference string at code 16, on its next stages' gates
.param code=16
.func bit(c, d) {floor(c/d) - 2*floor(c/(2*d))}

vvdd vdd 0 dc {vdd}

* BANDGAP, TRIM AND POWER-DOWN PINS
vvref vref_source 0 dc {vref}
rvref vref_source vref 1k
vtrim0 trim0 0 dc {vdd*bit(code, 1)}
vtrim1 trim1 0 dc {vdd*bit(code, 2)}
vtrim2 trim2 0 dc {vdd*bit(code, 4)}
vtrim3 trim3 0 dc {vdd*bit(code, 8)}
vtrim4 trim4 0 dc {vdd*bit(code, 16)}
vpd pd 0 dc 0

xdut vref trim0 trim1 trim2 trim3 trim4 pd vcm sp sn tp tn op on vdd 0 reference

* NEXT STAGES
* The string's midpoint is VCM itself, held only by gates: the vcm buffer's input here. The step
* drives twelve replica pair gates a side and the target the error amplifier's pair.
xvcm 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsp 0 sp 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.52 l=5.6 m=12 ad=1.021 as=1.021 pd=7.62 ps=7.62
xsn 0 sn 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.52 l=5.6 m=12 ad=1.021 as=1.021 pd=7.62 ps=7.62
xtp 0 tp 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtn 0 tn 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58

* REPLICA OUTPUTS
* The replica holds R_ref's ends about VCM at k V_S, which is 51 mV at code 16.
vop op 0 dc 0.9257
von on 0 dc 0.8743

.control
set num_threads=1
op
let k16 = v(tp, tn) / v(sp, sn)
let step_mv = v(sp, sn) * 1e3
print k16 step_mv
.endc
.end
