* ${result}: the gate where the log current crosses ${level}, by a cubic through the four samples around it.
* meas rounds its results to seven digits, and a straight line between 2 mV samples leaves an error that
* follows the crossing as a parameter moves (19% on the swing's second derivative in PHIG), so the gate is
* interpolated here as a cubic in the log current. A level the sweep does not cross, or a cubic that leaves
* the two samples around the level, sets the bracket to zero, and the division by it stops the run.
let ${prefix}upper = floor(mean(${prefix}current lt ${level}) * length(${prefix}current) + 0.5)
let ${prefix}lower = ${prefix}upper - 1
let ${prefix}c0 = ${prefix}current[$$&${prefix}lower]
let ${prefix}c1 = ${prefix}current[$$&${prefix}upper]
let ${prefix}bracket = (${prefix}c0 lt ${level}) * (${prefix}c1 ge ${level})
let ${prefix}first = ${prefix}lower - 1
let ${prefix}first = ${prefix}first * (${prefix}first ge 0)
let ${prefix}last = length(${prefix}current) - 4
let ${prefix}first = ${prefix}first - (${prefix}first - ${prefix}last) * (${prefix}first gt ${prefix}last)
let ${prefix}i1 = ${prefix}first + 1
let ${prefix}i2 = ${prefix}first + 2
let ${prefix}i3 = ${prefix}first + 3
let ${prefix}x0 = ${prefix}current[$$&${prefix}first]
let ${prefix}x1 = ${prefix}current[$$&${prefix}i1]
let ${prefix}x2 = ${prefix}current[$$&${prefix}i2]
let ${prefix}x3 = ${prefix}current[$$&${prefix}i3]
let ${prefix}y0 = ${prefix}gate[$$&${prefix}first]
let ${prefix}y1 = ${prefix}gate[$$&${prefix}i1]
let ${prefix}y2 = ${prefix}gate[$$&${prefix}i2]
let ${prefix}y3 = ${prefix}gate[$$&${prefix}i3]
let ${prefix}u0 = ${level} - ${prefix}x0
let ${prefix}u1 = ${level} - ${prefix}x1
let ${prefix}u2 = ${level} - ${prefix}x2
let ${prefix}u3 = ${level} - ${prefix}x3
let ${prefix}w0 = ${prefix}u1 * ${prefix}u2 * ${prefix}u3 / ((${prefix}x0 - ${prefix}x1) * (${prefix}x0 - ${prefix}x2) * (${prefix}x0 - ${prefix}x3))
let ${prefix}w1 = ${prefix}u0 * ${prefix}u2 * ${prefix}u3 / ((${prefix}x1 - ${prefix}x0) * (${prefix}x1 - ${prefix}x2) * (${prefix}x1 - ${prefix}x3))
let ${prefix}w2 = ${prefix}u0 * ${prefix}u1 * ${prefix}u3 / ((${prefix}x2 - ${prefix}x0) * (${prefix}x2 - ${prefix}x1) * (${prefix}x2 - ${prefix}x3))
let ${prefix}w3 = ${prefix}u0 * ${prefix}u1 * ${prefix}u2 / ((${prefix}x3 - ${prefix}x0) * (${prefix}x3 - ${prefix}x1) * (${prefix}x3 - ${prefix}x2))
let ${prefix}g0 = ${prefix}gate[$$&${prefix}lower]
let ${prefix}g1 = ${prefix}gate[$$&${prefix}upper]
let ${prefix}cubic = ${prefix}w0 * ${prefix}y0 + ${prefix}w1 * ${prefix}y1 + ${prefix}w2 * ${prefix}y2 + ${prefix}w3 * ${prefix}y3
let ${prefix}inside = (${prefix}cubic ge ${prefix}g0) * (${prefix}cubic le ${prefix}g1)
let ${result} = ${prefix}cubic / (${prefix}bracket * ${prefix}inside)
