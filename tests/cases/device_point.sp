* one fin-3 MODEL device at an operating point, for a second look at the device bench
.include CARDS
.temp 25
.options reltol=1e-6 abstol=1e-12 vntol=1e-9
vd d 0 DRAIN
vg g 0 GATE
N1 d g 0 0 MODEL l=LENGTH nfin=3
.control
op
let current = abs(i(vd))
echo "RESULT current $&current"
.endc
.end
