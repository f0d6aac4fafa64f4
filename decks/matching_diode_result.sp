let cross_current = ln(${sign} * dc1.i(va${prefix}d) + 1e-18)
let cross_gate = ${sign} * dc1.v(${diode})
${low}
${high}
let ${key}.swing = cross_high - ${key}.vgs
let ${key}.vds.diode = ${key}.vgs
print ${key}.vgs ${key}.swing ${key}.vds.diode
