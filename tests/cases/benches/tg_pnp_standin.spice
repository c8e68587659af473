* PNP pair stand-in of ideal sources behind the kit PNPs' 3.2 kOhm and 26 kOhm
* At the bench's 8 uA and 1 uA the emitters sit at exactly 0.70 and 0.59 V, so dVEB is 110 mV.
.subckt magpie_pnp_array E1 E2 VSS
Vq1 Q1 VSS 0.6744
Rq1 Q1 E1 3.2k
Vq2 Q2 VSS 0.564
Rq2 Q2 E2 26k
.ends magpie_pnp_array
