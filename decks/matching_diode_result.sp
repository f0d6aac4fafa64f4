let ${prefix}current = ln(${sign} * i(va${prefix}d) + 1e-18)
let ${prefix}gate = ${sign} * v(${diode})
${low}
${high}
let ${key}.swing = ${prefix}high - ${key}.vgs
let ${key}.vds.diode = ${key}.vgs
print ${key}.vgs ${key}.swing ${key}.vds.diode
