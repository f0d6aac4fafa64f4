meas tran held_${index} find v(${path}) at=$$&settle_time
echo "RESULT ${key}.held.${node} $$&held_${index}"
