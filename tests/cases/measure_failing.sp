* measure failing: the same step, then a crossing that the step never reaches under the same name
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.control
tran 5n 5u
meas tran t_cross when v(out)=0.5 rise=1
meas tran t_cross when v(out)=2 rise=1
print t_cross
.endc
.end
