* INVx1 R operating point with the input high
.include MODELS
NETLIST
vdd VDD 0 0.7
vss VSS 0 0
va A 0 0.7
xdut VSS VDD A Y INVx1_ASAP7_75t_R
.control
op
let vy = v(y)
echo "RESULT vy $&vy"
.endc
.end
