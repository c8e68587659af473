.subckt magpie_dveb_core VDD VSS E1 E2
Rload VDD VSS 275k
Ve1 E1 VSS 0.70
Ve2 E2 VSS 0.59
.ends magpie_dveb_core
