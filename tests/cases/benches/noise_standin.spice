* Front end stand-in of ideal parts for the noise bench
* Each emitter sits behind remitter from an ideal source with cemitter on it, and an ideal switch on CLK joins
* it to its hold capacitor chold. Its resistors make no noise in a transient, so only the bench's sources move it.

.param remitter=50k cemitter=2p chold=2p

.subckt magpie_frontend VDD VSS IREF CLK VH1 VH2
Vq1 Q1 VSS 0.6
Vq2 Q2 VSS 0.47
Rq1 Q1 E1 {remitter}
Rq2 Q2 E2 {remitter}
Ce1 E1 VSS {cemitter}
Ce2 E2 VSS {cemitter}
S1 E1 VH1 CLK VSS closed
S2 E2 VH2 CLK VSS closed
.model closed sw vt=1.2 vh=0.1 ron=100 roff=1e15
Ch1 VH1 VSS {chold}
Ch2 VH2 VSS {chold}
Rref IREF VSS 1k
.ends magpie_frontend
