* card ${card}: the L = ${length} device, with ammeters on drain and gate, and the L = ${long_length} device
vid_${card} d d_${card} 0
vig_${card} g g_${card} 0
N_${card} d_${card} g_${card} 0 0 ${model} l=${length} nfin=${nfin}
vil_${card} d dl_${card} 0
Nl_${card} dl_${card} g 0 0 ${model} l=${long_length} nfin=${nfin}
