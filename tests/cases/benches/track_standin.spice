* Front-end stand-in of ideal parts, each figure set by a parameter that a test may redefine
* Emitters are sources behind the kit PNPs' 3.2 kOhm and 26 kOhm, the switches are ideal with their
* own Ron, and the boosted gates and PE follow the bench's clock from fixed edges.

* EMITTERS AND SUPPLY
.param emitter1=0.70 emitter2=0.59
.param load=9u

* SWITCHES
* The gate falls over 2 ns from gate_fall and PE over 2 ns from pe_fall, at the end of the second
* track, so the turn-off margin is pe_fall - gate_fall - 0.9 ns with a 4 V gate.
.param ron1=300 ron2=400
.param offset1=0 offset2=0
.param gate1=4.0 gate2=4.0
.param gate_fall1=12.1u gate_fall2=12.1u
.param pe_fall1=12.11u pe_fall2=12.11u

* HOLD NODES
* 62.5 pA for 8 us on 5 pF is 0.1 mV.
.param leak1=0 leak2=0

.subckt magpie_frontend VDD VSS IREF CLK VH1 VH2
Xcore VDD VSS IREF E1 E2 magpie_dveb_core
Xpair E1 E2 VH1 VH2 G1 G2 CLK VDD VSS magpie_switch_pair
.ends magpie_frontend

.subckt magpie_dveb_core VDD VSS IREF E1 E2
Rref VDD IREF 1meg
Iload VDD VSS {load}
Vq1 Q1 VSS {emitter1}
Rq1 Q1 E1 3.2k
Vq2 Q2 VSS {emitter2}
Rq2 Q2 E2 26k
.ends magpie_dveb_core

.subckt magpie_switch_pair E1 E2 VH1 VH2 G1 G2 CLK VDD VSS
Xboot1 E1 VH1 G1 CLK VDD VSS magpie_boot_switch ron={ron1} offset={offset1} gate={gate1} gate_fall={gate_fall1} pe_fall={pe_fall1}
Xboot2 E2 VH2 G2 CLK VDD VSS magpie_boot_switch ron={ron2} offset={offset2} gate={gate2} gate_fall={gate_fall2} pe_fall={pe_fall2}
Chold1 VH1 VSS 5p
Chold2 VH2 VSS 5p
Cemitter1 E1 VSS 5p
Cemitter2 E2 VSS 5p
Ileak1 VH1 VSS {leak1}
Ileak2 VH2 VSS {leak2}
.ends magpie_switch_pair

.subckt magpie_boot_switch E VH G CLK VDD VSS ron=300 offset=0 gate=4 gate_fall=12.1u pe_fall=12.11u
Voffset O E {offset}
Sswitch O VH G VSS closed
.model closed sw vt=1 vh=0.1 ron={ron} roff=1e15
Vg G VSS pwl(0 0 0.11u 0 0.112u {gate} 2.1u {gate} 2.102u 0 10.11u 0 10.112u {gate} {gate_fall} {gate} {gate_fall + 2n} 0)
Vpe PE VSS pwl(0 0 0.105u 0 0.107u {vdd} 2.11u {vdd} 2.112u 0 10.105u 0 10.107u {vdd} {pe_fall} {vdd} {pe_fall + 2n} 0)

* PROBED NETS
Vct CT G 0
Vcb CB E 0
Vx X VSS 0
Vy Y CT 0
Vyb YB VSS 0
Vpy PY VSS 0
Vpyb PYB VDD 0
Vpg PG VSS 0
Vpb PB VSS 0
.ends magpie_boot_switch
