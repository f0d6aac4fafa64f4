alterparam slew=${slew}
alterparam load=${load}
reset
tran ${step} ${stop} 0 ${step}
meas tran delay trig v(${pin}) val=${input_level} ${input_edge}=1 targ v(${output}) val=${output_level} ${output_edge}=1
meas tran first when v(${output})=${first_level} ${output_edge}=1
meas tran second when v(${output})=${second_level} ${output_edge}=1
meas tran final find v(${output}) at=${final_at}
meas tran input_charge integ i(vin) from=0 to=${stop}
meas tran supply_charge integ i(vdd) from=0 to=${stop}
meas tran early_tail_current avg i(vdd) from=${early_tail_from} to=${tail_from}
meas tran tail_current avg i(vdd) from=${tail_from} to=${stop}
let transition = second - first
echo "RESULT ${key}.delay $$&delay"
echo "RESULT ${key}.transition $$&transition"
echo "RESULT ${key}.final $$&final"
echo "RESULT ${key}.input_charge $$&input_charge"
echo "RESULT ${key}.supply_charge $$&supply_charge"
echo "RESULT ${key}.early_tail_current $$&early_tail_current"
echo "RESULT ${key}.tail_current $$&tail_current"
echo "RESULT ${key}.stop ${stop_seconds}"
