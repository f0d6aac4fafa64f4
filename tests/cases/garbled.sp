* resistor with a parameter ngspice does not know
v1 in 0 1.2
r1 in out 1k
r2 out 0 1k bogus=3
.control
op
let vout = v(out)
echo "RESULT vout $&vout"
.endc
.end
