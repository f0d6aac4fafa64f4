* ${result}: the gate where the log current crosses ${level}, interpolated between the two samples around it.
* meas rounds its results to seven digits, so the crossing is found here. A level the sweep does not
* cross leaves the bracket at zero, and the division by it stops the run.
let ${prefix}upper = floor(mean(${prefix}current lt ${level}) * length(${prefix}current) + 0.5)
let ${prefix}lower = ${prefix}upper - 1
let ${prefix}c0 = ${prefix}current[$$&${prefix}lower]
let ${prefix}c1 = ${prefix}current[$$&${prefix}upper]
let ${prefix}g0 = ${prefix}gate[$$&${prefix}lower]
let ${prefix}g1 = ${prefix}gate[$$&${prefix}upper]
let ${prefix}bracket = (${prefix}c0 lt ${level}) * (${prefix}c1 ge ${level})
let ${result} = (${prefix}g0 + (${prefix}g1 - ${prefix}g0) * (${level} - ${prefix}c0) / (${prefix}c1 - ${prefix}c0)) / ${prefix}bracket
