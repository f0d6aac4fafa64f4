let id_${card} = ${sign} * i(vid_${card})
meas dc gate_ith_${card} find v(g) when id_${card}=${threshold_current} rise=last
meas dc gate_i10_${card} find v(g) when id_${card}=${swing_current} rise=last
meas dc idlin_${card} find id_${card} at=${gate_on}
let vth_${card} = abs(gate_ith_${card})
let swing_${card} = 1000 * abs(gate_ith_${card} - gate_i10_${card})
echo "RESULT ${key}.vth $$&vth_${card}"
echo "RESULT ${key}.swing $$&swing_${card}"
echo "RESULT ${key}.idlin $$&idlin_${card}"
