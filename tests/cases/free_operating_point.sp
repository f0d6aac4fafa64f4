* FAx1 operating point with no nodeset, at a tight tolerance
.include MODELS
.temp 25
.options reltol=1e-4 abstol=1e-15 LIMITS

NETLIST

vdd VDD 0 0.7
vss VSS 0 0
va A 0 0
vb B 0 0
vci CI 0 0.7
xdut VSS VDD A B CI CON SN FAx1_ASAP7_75t_R

.control
op
let supply = -i(vdd)
echo "RESULT supply $&supply"
.endc
.end
