* imsep device figures ${model} ${flavour}: ${count} cards at ${temperatures} C
.options ${options}
.temp 25

${cards}

vd d 0 0
vg g 0 0 ac 1
${devices}

.control
${sweeps}
.endc
.end
