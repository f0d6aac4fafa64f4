* ${prefix}: linear-region pair at the linear bias
va${prefix}1 ${lin} ${prefix}d1 0
N${prefix}1 ${prefix}d1 ${rail} 0 0 ${card1} l=${length} nfin=${nfin}
va${prefix}2 ${lin} ${prefix}d2 0
N${prefix}2 ${prefix}d2 ${rail} 0 0 ${card2} l=${length} nfin=${nfin}
