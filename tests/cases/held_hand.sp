* a made-up cell for the hold classes: a pass nfet, a pass pfet, a transmission gate, a switched-off
* pull-down and an nfet stack, with C the complement of B
.subckt HAND VSS VDD A B C
M0 n1 B A VSS nmos_rvt L=2e-08 nfin=3
M1 n2 B A VDD pmos_rvt L=2e-08 nfin=3
M2 n3 B A VSS nmos_rvt L=2e-08 nfin=3
M3 n3 C A VDD pmos_rvt L=2e-08 nfin=3
M4 n4 C VSS VSS nmos_rvt L=2e-08 nfin=3
M5 n5 A n6 VSS nmos_rvt L=2e-08 nfin=3
M6 n6 A VSS VSS nmos_rvt L=2e-08 nfin=3
.ends
