* imsep swept benches ${flavour} ${label}: ${copies} copies of the hysteresis stage and reference diodes, ${types}, at ${temp} C
.options ${options}
.temp ${temp}

${cards}

* nfet rails, and the pfet ones mirrored below ground
vddn vddn 0 ${vdd}
vcmn cmn 0 ${common}
vddp vddp 0 -${vdd}
vcmp cmp 0 -${common}
vsweep sweep 0 0
vdiode dioden 0 0
ediode diodep 0 dioden 0 -1
${structures}

.control
* results go out through print, which follows numdgt; echo prints six digits whatever it says
set numdgt=12
dc vdiode 0 ${diode_span} ${diode_step}
${diodes}
dc vsweep 0 ${sweep_span} ${sweep_step}
${rising}
dc vsweep 0 -${sweep_span} -${sweep_step}
${falling}
.endc
.end
