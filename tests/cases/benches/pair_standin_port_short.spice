* Pair stand-in with one port short, which the bench's instance cannot fit
.subckt magpie_switch_pair E1 E2 VH1 VH2 G1 G2 CLK VDD
r1 e1 vh1 1k
r2 e2 vh2 1k
.ends
