* the emitters in the other order: dVEB comes out negative
.subckt magpie_dveb_core VDD VSS IREF E1 E2
Rload VDD VSS 275k
Rref VDD IREF 1meg
Ve1 E1 VSS 0.59
Ve2 E2 VSS 0.70
.ends magpie_dveb_core
