* 3.3 V / 137.5 kOhm = 24 uA, plus 1 uA from IREF and 0.1 uA in Rextra (33 MOhm): 25.1 uA
.subckt magpie_dveb_core VDD VSS IREF E1 E2
Rload VDD VSS 137.5k
Rextra VDD VSS 33meg
Rref VDD IREF 1meg
Ve1 E1 VSS 0.70
Ve2 E2 VSS 0.59
.ends magpie_dveb_core
