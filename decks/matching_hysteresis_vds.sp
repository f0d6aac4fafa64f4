let ${prefix}vds1 = ${sign} * (v(${prefix}o1) - v(${prefix}t))
let ${prefix}vds2 = ${sign} * (v(${prefix}o2) - v(${prefix}t))
let ${prefix}vds3 = ${sign} * (v(${prefix}o1) - v(${prefix}u))
let ${prefix}vds4 = ${sign} * (v(${prefix}o2) - v(${prefix}u))
echo SERIES ${key}.fold_vds.N1.${edge} $$&${prefix}vds1
echo SERIES ${key}.fold_vds.N2.${edge} $$&${prefix}vds2
echo SERIES ${key}.fold_vds.N3.${edge} $$&${prefix}vds3
echo SERIES ${key}.fold_vds.N4.${edge} $$&${prefix}vds4
