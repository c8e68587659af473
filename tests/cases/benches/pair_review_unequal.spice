* Design review case DR-1: two plain switches onto 1 pF from the bare emitters, with an ideal boost
.subckt magpie_switch_pair E1 E2 VH1 VH2 G1 G2 CLK VDD VSS
bg1 g1 vss v = v(clk) / v(vdd) * (v(e1) + v(vdd))
bg2 g2 vss v = v(clk) / v(vdd) * (v(e2) + v(vdd))
xm1 e1 g1 vh1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xm2 e2 g2 vh2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
ch1 vh1 vss 1p
ch2 vh2 vss 1p
.ends
