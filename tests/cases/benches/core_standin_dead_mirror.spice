* no current reaches the emitters, which ngspice solves to 0 V without an error
.subckt magpie_dveb_core VDD VSS IREF E1 E2
Rref VDD IREF 1meg
Re1 E1 VSS 1meg
Re2 E2 VSS 1meg
.ends magpie_dveb_core
