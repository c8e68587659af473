* Pair stand-in with ideal switches and a leak of 12.75 pA from the second hold node, 0.102 mV in 8 us on 1 pF
.subckt magpie_switch_pair E1 E2 VH1 VH2 G1 G2 CLK VDD VSS
eo1 s1 vss e1 vss 1
eo2 s2 vss e2 vss 1
sw1 s1 vh1 clk vss closed
sw2 s2 vh2 clk vss closed
ch1 vh1 vss 1p
ch2 vh2 vss 1p
ileak vh2 vss 12.75p
.model closed sw vt=1.2 vh=0.1 ron=1 roff=1e15
.ends
