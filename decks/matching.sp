* imsep matching circuits ${flavour} ${label}: ${copies} copies of each structure, ${types}, at ${temp} C
.options ${options}
.temp ${temp}

${cards}

* nfet rails, and the pfet ones mirrored below ground
vddn vddn 0 ${vdd}
vlinn linn 0 ${drain_linear}
vddp vddp 0 -${vdd}
vlinp linp 0 -${drain_linear}
${structures}

.control
* results go out through print, which follows numdgt; echo prints six digits whatever it says
set numdgt=12
op
${operating}
.endc
.end
