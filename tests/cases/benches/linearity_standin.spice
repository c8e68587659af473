* Front-end stand-in of ideal parts whose dVEB follows a + b*T + c*(T - 50)^2 + d*(T - 50)^3
* E2 falls from emitter2 at 0 C by fall per degree and E1 lies dVEB above it, each behind the kit
* PNPs' 3.2 kOhm and 26 kOhm. The switches are ideal and their gates follow the bench's clock.

* EMITTERS
.param a=0.1 b=0.36m c=0 d=0
.param emitter2=0.65 fall=2m

* SAMPLED OFFSET
* In series with the first switch at 100 C only, so it reaches VH1 but not E1.
.param hot_offset=0

.subckt magpie_frontend VDD VSS IREF CLK VH1 VH2
Xcore VDD VSS IREF E1 E2 magpie_dveb_core
Xpair E1 E2 VH1 VH2 G1 G2 CLK VDD VSS magpie_switch_pair
.ends magpie_frontend

.subckt magpie_dveb_core VDD VSS IREF E1 E2
Rref VDD IREF 1meg
Bq2 Q2 VSS v = {emitter2} - {fall}*temper
Bq1 Q1 Q2 v = {a} + {b}*temper + {c}*(temper - 50)*(temper - 50) + {d}*(temper - 50)*(temper - 50)*(temper - 50)
Rq1 Q1 E1 3.2k
Rq2 Q2 E2 26k
.ends magpie_dveb_core

.subckt magpie_switch_pair E1 E2 VH1 VH2 G1 G2 CLK VDD VSS
Xboot1 E1 VH1 G1 CLK VDD VSS magpie_boot_switch ron=300 offset={hot_offset}
Xboot2 E2 VH2 G2 CLK VDD VSS magpie_boot_switch ron=400 offset=0
Chold1 VH1 VSS 5p
Chold2 VH2 VSS 5p
Cemitter1 E1 VSS 5p
Cemitter2 E2 VSS 5p
.ends magpie_switch_pair

* The gate rises at 0.11 us and 10.11 us and falls at 2.1 us and 12.1 us, each over 2 ns.
.subckt magpie_boot_switch E VH G CLK VDD VSS ron=300 offset=0
Boffset O E v = {offset}*(temper > 99)
Sswitch O VH G VSS closed
.model closed sw vt=1 vh=0.1 ron={ron} roff=1e15
Vg G VSS pwl(0 0 0.11u 0 0.112u 4 2.1u 4 2.102u 0 10.11u 0 10.112u 4 12.1u 4 12.102u 0)
.ends magpie_boot_switch
