* Stand-ins of ideal parts for the TG noise benches
* Each emitter sits behind remitter from an ideal source with cemitter on it, the sampler is an ideal switch on CLK
* onto chold, and cap_mim_m3_1 is a plain capacitor of 2.5 pF for any size. The resistors make no noise in a
* transient, so only the bench's sources move the sampled bench.

.param remitter=25k cemitter=2p chold=2p

.subckt magpie_pnp_array E1 E2 VSS
Vq1 Q1 VSS 0.6
Vq2 Q2 VSS 0.47
Rq1 Q1 E1 {remitter}
Rq2 Q2 E2 {remitter}
Ce1 E1 VSS {cemitter}
Ce2 E2 VSS {cemitter}
.ends magpie_pnp_array

.subckt magpie_tg_sampler VDD VSS CLK VIN VH
S1 VIN VH CLK VSS closed
.model closed sw vt=1.2 vh=0.1 ron=100 roff=1e15
Ch VH VSS {chold}
.ends magpie_tg_sampler

.subckt sky130_fd_pr__cap_mim_m3_1 c1 c0 w=1 l=1
C1 c1 c0 2.5p
.ends sky130_fd_pr__cap_mim_m3_1
