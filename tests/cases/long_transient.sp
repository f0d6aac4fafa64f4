* RC step asking for a 1 fs step over 10 us
v1 in 0 pwl(0 0 1n 1.2)
r1 in out 1k
c1 out 0 1p
.control
tran 1f 10u 0 1f
meas tran vend find v(out) at=10u
echo "RESULT vend $&vend"
.endc
.end
