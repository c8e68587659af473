* Design review case DR-1 as a front end: two plain switches onto 1 pF from the bare kit emitters, ideal boost
.subckt magpie_frontend VDD VSS IREF CLK VH1 VH2
Xcore VDD VSS IREF E1 E2 magpie_dveb_core
Xpair E1 E2 VH1 VH2 G1 G2 CLK VDD VSS magpie_switch_pair
.ends magpie_frontend

* The kit PNPs at 8 uA and 1 uA from ideal sources, and 1 uA through Rref to the bench's reference sink.
.subckt magpie_dveb_core VDD VSS IREF E1 E2
Rref VDD IREF 1meg
I1 VDD E1 8u
I2 VDD E2 1u
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends magpie_dveb_core

.subckt magpie_switch_pair E1 E2 VH1 VH2 G1 G2 CLK VDD VSS
Xboot1 E1 VH1 G1 CLK VDD VSS magpie_boot_switch
Xboot2 E2 VH2 G2 CLK VDD VSS magpie_boot_switch
Chold1 VH1 VSS 1p
Chold2 VH2 VSS 1p
.ends magpie_switch_pair

* PE falls 10 ns after the clock at the end of each track.
.subckt magpie_boot_switch E VH G CLK VDD VSS
BG G VSS V = V(CLK) / V(VDD) * (V(E) + V(VDD))
XM E G VH VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
Vpe PE VSS pwl(0 0 0.105u 0 0.11u {vdd} 2.11u {vdd} 2.115u 0 10.105u 0 10.11u {vdd} 12.11u {vdd} 12.115u 0)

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
