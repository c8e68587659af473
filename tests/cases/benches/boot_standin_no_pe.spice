* Boot switch stand-in without the PE net that the bench probes
.subckt magpie_boot_switch E VH G CLK VDD VSS
bsw e vh i = v(e, vh) / (300 + 1000 * (v(e) - 0.6))
bg g vss v = 4.2 + 5 * (v(e) - 0.6)
vct ct g 0
vcb cb e 0
vx x vss 0
vy y ct 0
vyb yb vss 0
vpy py vss 0
bpyb pyb vss v = v(vdd)
vpg pg vss 0
vpb pb vss 0
.ends
