option temp=${temp}
alter vg dc=0
alter vd dc=${drain_linear}
dc vg ${gate_from} ${gate_to} ${gate_step}
${linear}
alter vd dc=${drain_on}
* five points, so that index 1 is 5 mV below the bias, 2 at it and 3 above it
dc vg ${gate_low} ${gate_high} ${difference}
${saturation}
alter vg dc=${gate_on}
dc vd ${drain_low} ${drain_high} ${difference}
${output}
alter vd dc=0
ac lin 1 ${frequency} ${frequency}
${capacitance}
