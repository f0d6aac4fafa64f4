* ${prefix}: reference device ${device}, L = ${length}, at the linear bias
va${prefix}i ${lin} ${prefix}di 0
N${prefix}i ${prefix}di ${rail} 0 0 ${card} l=${length} nfin=${nfin}
