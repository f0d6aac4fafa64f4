let id_${card} = ${sign} * i(vid_${card})
let idl_${card} = ${sign} * i(vil_${card})
let ion_${card} = id_${card}[2]
let ion40_${card} = idl_${card}[2]
let gm_${card} = (id_${card}[3] - id_${card}[1]) / ${span}
echo "RESULT ${key}.ion $$&ion_${card}"
echo "RESULT ${key}.ion40 $$&ion40_${card}"
echo "RESULT ${key}.gm $$&gm_${card}"
