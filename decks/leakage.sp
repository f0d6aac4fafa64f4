* imsep leakage ${cell} state ${state} ${corner}
.include ${models}
.temp ${temp}
.options ${options}

${netlist}

vdd VDD 0 ${vdd}
vss VSS 0 0
${sources}
xdut ${nodes} ${subckt}
${initial}

.control
tran ${step} ${stop} 0 ${step}
let ground = ${ground_current}
meas tran early avg ground from=${early_from} to=${early_to}
meas tran late avg ground from=${late_from} to=${stop}
let drift = abs(late - early) / abs(late)
echo "RESULT leakage_current $$&late"
echo "RESULT leakage_drift $$&drift"
${output_checks}
.endc
.end
