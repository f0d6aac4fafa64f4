let ${key}.${edge} = ${sign} * (v(${prefix}i1) - v(${common}))
print line ${key}.${edge}
${vds_lines}
