* imsep hysteresis benches ${flavour} ${label}: ${copies} copies of the hysteresis stage, ${types}, at ${temp} C
.options ${options}
.temp ${temp}

${cards}

* nfet rails, and the pfet ones mirrored below ground
vddn vddn 0 ${vdd}
vcmn cmn 0 ${common}
vddp vddp 0 -${vdd}
vcmp cmp 0 -${common}
vsweep sweep 0 0
${structures}

.control
* results go out through print, which follows numdgt; echo prints six digits whatever it says
set numdgt=12
dc vsweep 0 ${sweep_span} ${sweep_step}
${rising}
dc vsweep 0 -${sweep_span} -${sweep_step}
${falling}
.endc
.end
