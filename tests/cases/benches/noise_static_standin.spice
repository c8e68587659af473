* Static front end stand-in of ideal parts for the static noise bench
* Each emitter sits behind remitter from an ideal source, and the hold and emitter capacitors are ideal, so
* every noise comes from a resistor and each capacitor holds kT/C.

.param remitter=40k

.subckt magpie_dveb_core VDD VSS IREF E1 E2
Vq1 Q1 VSS 0.6
Vq2 Q2 VSS 0.47
Rq1 Q1 E1 {remitter}
Rq2 Q2 E2 {remitter}
Rref IREF VSS 1k
.ends magpie_dveb_core

.subckt magpie_hold_cap TOP BOT
C1 TOP BOT 5p
.ends magpie_hold_cap

.subckt magpie_emitter_cap TOP BOT
C1 TOP BOT 5p
.ends magpie_emitter_cap
