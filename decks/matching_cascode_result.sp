let ${prefix}vin = ${sign} * v(${prefix}in) / 2
let ${prefix}ratio = ln(${sign} * i(vo${prefix}) / ${magnitude})
let ${prefix}vds1 = ${sign} * (v(${prefix}in) - v(${prefix}g))
let ${prefix}vds3 = ${sign} * v(${prefix}g)
let ${prefix}vds2 = ${sign} * (v(${rail}) - v(${prefix}x))
let ${prefix}vds4 = ${sign} * v(${prefix}x)
echo "RESULT ${key}.vin_half $$&${prefix}vin"
echo "RESULT ${key}.lnratio $$&${prefix}ratio"
echo "RESULT ${key}.vds.N1 $$&${prefix}vds1"
echo "RESULT ${key}.vds.N2 $$&${prefix}vds2"
echo "RESULT ${key}.vds.N3 $$&${prefix}vds3"
echo "RESULT ${key}.vds.N4 $$&${prefix}vds4"
