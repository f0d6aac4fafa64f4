* gate charge of one fin-3 MODEL device for a 20 mV step about VGS, drain and source at ground
.include CARDS
.temp 25
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 chgtol=1e-20
vg g 0 pwl(0 LOW 1n LOW 2n HIGH)
vig g gi 0
N1 0 gi 0 0 MODEL l=20n nfin=3
.control
tran 1p 4n 0 5p
meas tran settled avg i(vig) from=3n to=4n
meas tran early avg i(vig) from=0.2n to=0.9n
let leakage = (settled + early) / 2
meas tran charge integ i(vig) from=1n to=2.5n
let cgg = (charge - leakage * 1.5n) / (HIGH - LOW)
echo "RESULT cgg $&cgg"
.endc
.end
