let ${prefix}current = ln(${sign} * i(va${prefix}d) + 1e-18)
let ${prefix}gate = ${sign} * v(${diode})
meas dc ${prefix}low find ${prefix}gate when ${prefix}current=${low_log}
meas dc ${prefix}high find ${prefix}gate when ${prefix}current=${high_log}
let ${prefix}swing = ${prefix}high - ${prefix}low
echo "RESULT ${key}.vgs $$&${prefix}low"
echo "RESULT ${key}.swing $$&${prefix}swing"
echo "RESULT ${key}.vds.diode $$&${prefix}low"
