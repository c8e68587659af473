* Pair stand-in whose second channel samples 0.151 mV high through ideal switches
.subckt magpie_switch_pair E1 E2 VH1 VH2 G1 G2 CLK VDD VSS
eo1 o1 vss e1 vss 1
vo1 s1 o1 0
eo2 o2 vss e2 vss 1
vo2 s2 o2 0.151m
sw1 s1 vh1 clk vss closed
sw2 s2 vh2 clk vss closed
ch1 vh1 vss 1p
ch2 vh2 vss 1p
.model closed sw vt=1.2 vh=0.1 ron=1 roff=1e15
.ends
