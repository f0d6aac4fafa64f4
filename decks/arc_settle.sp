let supply_excess = abs(-i(vdd) - ${leakage_current})
let peak_current = vecmax(supply_excess)
let still_moving = supply_excess gt ${share} * peak_current
${held_levels}
let last_moving = vecmax((still_moving gt 0) * time)
let settled_after = time gt last_moving
let settle_time = vecmin(settled_after * time + (1 - settled_after) * time[length(time) - 1])
let end_excess = supply_excess[length(time) - 1]
meas tran settle_charge integ i(vdd) from=0 to=$$&settle_time
echo "RESULT ${key}.peak_current $$&peak_current"
echo "RESULT ${key}.settle_time $$&settle_time"
echo "RESULT ${key}.settle_charge $$&settle_charge"
echo "RESULT ${key}.end_excess $$&end_excess"
${held_results}
