* pdhold: VCM held at vss in power-down with the pin's 1 uA load, and the time each node takes to reach its rail
.param tpd=50n

vvdd vdd 0 dc {vdd}
vpdsrc pdsrc 0 pulse(0 {vdd} {tpd} 2n 2n 10u 20u)
rpd pdsrc pd 1k
xdut pd vg bpp bpn outp outn vcm cmo_bp cmo_lp cmo_rep vdd 0 pdhold

* LOADS AS IN THE IP
* Every node starts at its working level and is left to its hold alone; the VCM pin draws 1 uA.
cvg vg 0 10p
cbpp bpp 0 8p
cbpn bpn 0 8p
coutp outp 0 5p
coutn outn 0 5p
cvcm vcm 0 100p
ivcm vdd vcm dc 1u
ccmbp cmo_bp 0 1p
ccmlp cmo_lp 0 1p
ccmrep cmo_rep 0 1p
.ic v(vg)=0.6 v(bpp)=0.9 v(bpn)=0.9 v(outp)=0.45 v(outn)=0.45 v(vcm)=0.9
.ic v(cmo_bp)=0.7 v(cmo_lp)=0.7 v(cmo_rep)=0.7 v(pd)=0

.control
set num_threads=1
tran 2n 6u uic
meas tran vcm_held find v(vcm) at=6u
let vcm_held_mv = 1e3*vcm_held
print vcm_held_mv
* within 10 % of the working level from the rail
meas tran t_vg when v(vg)=0.06 fall=1
meas tran t_bp when v(bpp)=0.09 fall=1
meas tran t_out when v(outp)=0.045 fall=1
meas tran t_vcm when v(vcm)=0.09 fall=1
meas tran t_cm when v(cmo_bp)=1.0 rise=1
let hold_us = 1e6*(max(max(t_vg, t_bp), max(max(t_out, t_vcm), t_cm)) - 50n)
print hold_us
.endc
.end
