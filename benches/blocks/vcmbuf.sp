* vcmbuf: the VCM pin against the string's midpoint, with the pin's 100 pF and a 1 uA load stepped on
.param midpoint={0.75*vref}

vvdd vdd 0 dc {vdd}

* REFERENCE DIODE
* The IBIAS source with 10 MOhm beside it, into a diode of the bias cell's size, as nbg sees it.
vrail rail 0 dc {vdd}
iibias rail nbias dc 10u
ribias rail nbias 10meg
xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIDPOINT
* Three quarters of VREF behind the string's 45 kOhm (60 kOhm above it in parallel with 180 kOhm below).
vstring string 0 dc {midpoint}
rstring string in 45k

xdut in out nbias vdd 0 vcmbuf

* PIN LOAD
* 100 pF, and a 1 uA load that the pin sources from 40 us on (1 us edge)
cpin out 0 100p
iload out 0 dc 0 pwl(0 0 40u 0 41u 1u)

.control
set num_threads=1
tran 20n 80u
let error = 1e3 * (v(out) - v(in))
meas tran idle_high max error from=35u to=40u
meas tran idle_low min error from=35u to=40u
meas tran loaded_high max error from=75u to=80u
meas tran loaded_low min error from=75u to=80u
meas tran step_low min error from=40u to=75u
* the worst settled error, either sign, with and without the load
let error_mv = abs(idle_high)
foreach name idle_low loaded_high loaded_low
  if abs($name) gt error_mv
    let error_mv = abs($name)
  end
end
print idle_high idle_low loaded_high loaded_low step_low error_mv
.endc
.end
