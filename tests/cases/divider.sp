* resistor divider, TOP over 1k from 1.2 V
v1 in 0 1.2
r1 in out TOP
r2 out 0 1k
.control
op
let vout = v(out)
echo "RESULT vout $&vout"
.endc
.end
