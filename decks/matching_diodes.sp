* imsep diode benches ${flavour} ${label}: ${copies} copies of the reference diodes, ${types}, at ${temp} C
.options ${options}
.temp ${temp}

${cards}

* one swept node for the nfet diodes, and its mirror below ground for the pfet ones
vdiode dioden 0 0
ediode diodep 0 dioden 0 -1
${structures}

.control
* results go out through print, which follows numdgt; echo prints six digits whatever it says
set numdgt=12
dc vdiode 0 ${diode_span} ${diode_step}
* The crossings work in an empty plot of their own and read the sweep from dc1, because every let in the
* sweep's plot of many copies costs about a millisecond.
setplot new
${diodes}
.endc
.end
