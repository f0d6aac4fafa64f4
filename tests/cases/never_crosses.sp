* ramp to 0.3 V, measured at 0.6 V
v1 in 0 pwl(0 0 1n 0.3)
r1 in out 1k
c1 out 0 1f
.control
tran 10p 2n
meas tran cross when v(out)=0.6 rise=1
echo "RESULT cross $&cross"
.endc
.end
