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
meas tran early avg i(vdd) from=${early_from} to=${early_to}
meas tran late avg i(vdd) from=${late_from} to=${stop}
let supply = -late
let drift = abs(late - early) / abs(late)
echo "RESULT leakage_current $$&supply"
echo "RESULT leakage_drift $$&drift"
${output_checks}
.endc
.end
