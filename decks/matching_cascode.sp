* ${prefix}: cascode current source at ${magnitude} A, N1 over N3 on the input side, N2 over N4 on the output side at the supply
ic${prefix} 0 ${prefix}in ${current}
N${prefix}1 ${prefix}in ${prefix}in ${prefix}g 0 ${card1} l=${length} nfin=${nfin}
N${prefix}3 ${prefix}g ${prefix}g 0 0 ${card3} l=${length} nfin=${nfin}
vo${prefix} ${rail} ${prefix}out 0
N${prefix}2 ${prefix}out ${prefix}in ${prefix}x 0 ${card2} l=${length} nfin=${nfin}
N${prefix}4 ${prefix}x ${prefix}g 0 0 ${card4} l=${length} nfin=${nfin}
.nodeset v(${prefix}in)=${guess_in} v(${prefix}g)=${guess_gate} v(${prefix}x)=${guess_x}
