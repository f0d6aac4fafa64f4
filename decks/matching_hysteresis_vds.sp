let ${key}.fold_vds.N1.${edge} = ${sign} * (v(${prefix}o1) - v(${prefix}t))
let ${key}.fold_vds.N2.${edge} = ${sign} * (v(${prefix}o2) - v(${prefix}t))
let ${key}.fold_vds.N3.${edge} = ${sign} * (v(${prefix}o1) - v(${prefix}u))
let ${key}.fold_vds.N4.${edge} = ${sign} * (v(${prefix}o2) - v(${prefix}u))
print line ${key}.fold_vds.N1.${edge} ${key}.fold_vds.N2.${edge} ${key}.fold_vds.N3.${edge} ${key}.fold_vds.N4.${edge}
