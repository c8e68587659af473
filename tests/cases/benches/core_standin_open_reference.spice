* IREF has no path to VDD, so the bench's sink pulls it far below ground
.subckt magpie_dveb_core VDD VSS IREF E1 E2
Rload VDD VSS 275k
Rleak IREF VSS 1g
Ve1 E1 VSS 0.70
Ve2 E2 VSS 0.59
.ends magpie_dveb_core
