let ${key}.vin_half = ${sign} * v(${prefix}in) / 2
let ${key}.lnratio = ln(${sign} * i(vo${prefix}) / ${magnitude})
let ${key}.vds.N1 = ${sign} * (v(${prefix}in) - v(${prefix}g))
let ${key}.vds.N2 = ${sign} * (v(${rail}) - v(${prefix}x))
let ${key}.vds.N3 = ${sign} * v(${prefix}g)
let ${key}.vds.N4 = ${sign} * v(${prefix}x)
print ${key}.vin_half ${key}.lnratio ${key}.vds.N1 ${key}.vds.N2 ${key}.vds.N3 ${key}.vds.N4
