* INVx1 R operating point with the input at LEVEL V
.include MODELS
.temp 25

NETLIST

vdd VDD 0 0.7
vss VSS 0 0
vin A 0 LEVEL
xdut VSS VDD A Y INVx1_ASAP7_75t_R

.control
op
let supply = -i(vdd)
let input = -i(vin)
echo "RESULT supply $&supply"
echo "RESULT input $&input"
.endc
.end
