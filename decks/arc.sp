* imsep arc ${cell} ${pin} to ${output} ${input_edge} side ${side} ${corner}
.include ${models}
.temp ${temp}
.options ${options}
.param slew=${first_slew} load=${first_load}

${netlist}

vdd VDD 0 ${vdd}
vss VSS 0 0
${sources}
xdut ${nodes} ${subckt}
cload ${output} 0 'load'
${nodesets}

.control
${points}
.endc
.end
