* ${prefix}: reference device ${device}, L = ${length}, diode-connected on the swept node
va${prefix}d ${diode} ${prefix}dd 0
N${prefix}d ${prefix}dd ${prefix}dd 0 0 ${card} l=${length} nfin=${nfin}
