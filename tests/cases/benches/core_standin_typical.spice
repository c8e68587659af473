* 3.3 V / 275 kOhm = 12 uA, plus the 1 uA that the bench sinks from IREF through Rref
.subckt magpie_dveb_core VDD VSS IREF E1 E2
Rload VDD VSS 275k
Rref VDD IREF 1meg
Ve1 E1 VSS 0.70
Ve2 E2 VSS 0.59
.ends magpie_dveb_core
