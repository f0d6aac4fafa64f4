* ${prefix}: differential stage with hysteresis, input pair N1 N2, cross-coupled N3 N4, output forced by the sweep
ef${prefix} ${prefix}o1 ${prefix}m sweep 0 ${sign}
vy${prefix} ${prefix}m ${prefix}o2 0
h${prefix} ${prefix}i1 ${common} vy${prefix} ${servo}
eg${prefix} ${prefix}i2 ${common} ${prefix}i1 ${common} -1
r${prefix}1 ${rail} ${prefix}o1 ${load}
r${prefix}2 ${rail} ${prefix}o2 ${load}
N${prefix}1 ${prefix}o1 ${prefix}i1 ${prefix}t 0 ${card1} l=${length} nfin=${nfin}
N${prefix}2 ${prefix}o2 ${prefix}i2 ${prefix}t 0 ${card2} l=${length} nfin=${nfin}
N${prefix}3 ${prefix}o1 ${prefix}o2 ${prefix}u 0 ${card3} l=${length} nfin=${nfin}
N${prefix}4 ${prefix}o2 ${prefix}o1 ${prefix}u 0 ${card4} l=${length} nfin=${nfin}
r${prefix}t ${prefix}t 0 ${tail}
r${prefix}u ${prefix}u 0 ${latch}
.nodeset v(${prefix}o1)=${guess_out} v(${prefix}o2)=${guess_out} v(${prefix}t)=${guess_tail} v(${prefix}u)=${guess_latch}
