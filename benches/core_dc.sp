magpie_dveb_core DC bench, supply current and dVEB with the mirror from a 1 uA reference

Xdut vdd 0 iref e1 e2 magpie_dveb_core
Vdd vdd 0 {vdd}
Iref iref 0 1u

.control
set num_threads=1
op

* A failed let keeps the old value of its vector. valid is therefore cleared first.
let valid = 0

* FIGURES
* One degree of dVEB is (k/q) ln 64 = 0.358384 mV.
let idd_ua = -1e6*i(vdd)
let dc_dveb_mv = 1000*(v(e1) - v(e2))
let dveb_degc = dc_dveb_mv/0.358384

* VALIDITY
* A dead mirror leaves both emitters near 0 V without an error and a supply current that meets
* its row, so every emitter must lie between 0.2 and 1.2 V and IREF below the supply.
let biased = (v(e1) gt 0.2) & (v(e1) lt 1.2) & (v(e2) gt 0.2) & (v(e2) lt 1.2)
let referenced = (v(iref) gt 0.1) & (v(iref) lt v(vdd) - 0.1)
let finite = (abs(idd_ua) lt 1e30) & (abs(dc_dveb_mv) lt 1e30)
let valid = biased & referenced & finite

if valid
  print idd_ua dc_dveb_mv dveb_degc
else
  echo Error: core_dc has no valid operating point and prints no figures
end
.endc

.end
