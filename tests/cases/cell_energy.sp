* CELL_NAME with 0 V ammeters on its supply pin and on its load, one input edge starting at 100 ps
.include MODELS
.temp TEMPERATURE
.options method=gear reltol=1e-5 abstol=1e-12 chgtol=1e-18

NETLIST

vdd supply 0 0.7
vsupply supply VDD 0
vss VSS 0 0
vin A 0 pwl(0 FROM_LEVEL 100p FROM_LEVEL RAMP_ENDp TO_LEVEL)
xdut VSS VDD A Y CELL_NAME
vload Y loaded 0
cload loaded 0 LOAD_FFf

.control
tran STEPp 2100p 0 STEPp
meas tran before avg i(vsupply) from=20p to=95p
meas tran after avg i(vsupply) from=1900p to=2100p
meas tran supply integ i(vsupply) from=0 to=2100p
meas tran load integ i(vload) from=0 to=2100p
echo "RESULT before $&before"
echo "RESULT after $&after"
echo "RESULT supply $&supply"
echo "RESULT load $&load"
.endc
.end
