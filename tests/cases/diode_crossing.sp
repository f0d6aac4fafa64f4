* diode sweep for the crossing fragment of the matching decks: ideal diode, 1e-14 A, at 27 C
.options gmin=1e-20
.temp 27
vdiode a 0 0
d1 a 0 dcross
.model dcross d is=1e-14 n=1

.control
set numdgt=12
dc vdiode START 0.5 0.002
let logcurrent = ln(-i(vdiode) + 1e-18)
MEASURE
* as in the matching decks, the crossing reads the sweep from dc1 in a plot of its own
setplot new
let cross_current = dc1.logcurrent
let cross_gate = dc1.v(a)
CROSSING
print found
.endc
.end
