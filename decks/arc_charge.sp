meas tran ${charge} integ i(vdd) from=${start} to=${stop}
echo "RESULT ${key}.${charge} $$&${charge}"
