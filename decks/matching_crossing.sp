* ${result}: the gate where the log current crosses ${level}, by a cubic through the four samples around it.
* meas rounds its results to seven digits, and a straight line between 2 mV samples leaves an error that
* follows the crossing as a parameter moves (19% on the swing's second derivative in PHIG), so the gate is
* a cubic in the log current here, in Newton's form. A level the sweep does not cross, or a cubic that
* leaves the two samples around the level, divides by zero and stops the run. Each new vector slows every
* later let, so the diodes share the cross_ names.
let cross_upper = floor(mean(cross_current lt ${level}) * length(cross_current) + 0.5)
let cross_first = (cross_upper - 2) * (cross_upper ge 2)
let cross_first = cross_first - (cross_first - length(cross_current) + 4) * (cross_first gt length(cross_current) - 4)
let cross_x = cross_current[cross_first, cross_first + 3]
let cross_y = cross_gate[cross_first, cross_first + 3]
let cross_d1 = (cross_y[1, 3] - cross_y[0, 2]) / (cross_x[1, 3] - cross_x[0, 2])
let cross_d2 = (cross_d1[1, 2] - cross_d1[0, 1]) / (cross_x[2, 3] - cross_x[0, 1])
let cross_d3 = (cross_d2[1] - cross_d2[0]) / (cross_x[3] - cross_x[0])
let cross_u = ${level} - cross_x
let cross_cubic = cross_y[0] + cross_u[0] * (cross_d1[0] + cross_u[1] * (cross_d2[0] + cross_u[2] * cross_d3))
let cross_around = cross_current[cross_upper - 1, cross_upper]
let cross_sides = cross_gate[cross_upper - 1, cross_upper]
let ${result} = cross_cubic / ((cross_around[0] lt ${level}) * (cross_around[1] ge ${level}) * (cross_cubic ge cross_sides[0]) * (cross_cubic le cross_sides[1]))
