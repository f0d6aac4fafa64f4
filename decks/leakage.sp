* imsep leakage ${cell} state ${state} ${corner}
.include ${models}
.temp ${temp}
.options ${options}

${netlist}

vdd VDD 0 ${vdd}
vss VSS 0 0
${sources}
xdut ${nodes} ${subckt}
${nodesets}

.control
op
let supply = -i(vdd)
echo "RESULT leakage_current $$&supply"
${output_checks}
.endc
.end
