let ${prefix}x = ${sign} * (v(${prefix}i1) - v(${common}))
echo SERIES ${key}.${edge} $$&${prefix}x
${vds_lines}
