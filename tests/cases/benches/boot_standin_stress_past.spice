* Boot switch stand-in with its gate just past the 5.0 V rating
.subckt magpie_boot_switch E VH G CLK VDD VSS
bsw e vh i = v(e, vh) / (300 + 1000 * (v(e) - 0.6))
vg g vss 5.01
vct ct g 0
vcb cb e 0
vx x vss 0
vy y ct 0
vyb yb vss 0
vpy py vss 0
bpyb pyb vss v = v(vdd)
vpg pg vss 0
bpe pe vss v = v(vdd)
vpb pb vss 0
.ends
