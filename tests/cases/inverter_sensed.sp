* INVx1 R with a 0 V ammeter in series with the input, and an operating point at each input level
.include MODELS
.temp 25
.options method=gear reltol=1e-4 abstol=1e-9 chgtol=1e-16

NETLIST

vdd VDD 0 0.7
vss VSS 0 0
vin drive 0 pwl(0 0 10p 0 35p 0.7)
vsense drive A 0
xdut VSS VDD A Y INVx1_ASAP7_75t_R
cload Y 0 0.72f

.control
tran 0.1p 400p 0 0.1p
meas tran charge integ i(vsense) from=0 to=400p
echo "RESULT charge $&charge"
.endc
.end
