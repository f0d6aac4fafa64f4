* ${prefix}: leakage of the ${device} card at Vgs = 0 and the supply across it
va${prefix} ${rail} ${prefix}d 0
N${prefix} ${prefix}d 0 0 0 ${card} l=${length} nfin=${nfin}
