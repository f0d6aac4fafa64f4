let id_${card} = ${sign} * i(vid_${card})
let gds_${card} = (id_${card}[3] - id_${card}[1]) / ${span}
echo "RESULT ${key}.gds $$&gds_${card}"
