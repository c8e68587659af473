magpie_pnp_array DC bench, dVEB from 0 to 100 C at 8 uA and 1 uA

Xdut e1 e2 0 magpie_pnp_array
Ie1 0 e1 8u
Ie2 0 e2 1u

.control
set num_threads=1

* TEMPERATURE SWEEP
* dc temp updates every device at each step and gives the same points as separate .temp runs.
dc temp 0 100 25

* A failed let keeps the old value of its vector. valid is therefore cleared first.
let valid = 0
let tempc = "temp-sweep"
let dveb_mv = 1000*(v(e1) - v(e2))

* STRAIGHT-LINE FIT
let offset = tempc - mean(tempc)
let slope_mv_per_degc = mean(offset*(dveb_mv - mean(dveb_mv)))/mean(offset*offset)
let deviation_mv = dveb_mv - mean(dveb_mv) - slope_mv_per_degc*offset
let residual_degc = vecmax(abs(deviation_mv))/abs(slope_mv_per_degc)
let dveb25_mv = dveb_mv[1]

* VALIDITY
* ngspice solves a floating emitter to near 0 V without an error. Every emitter voltage must therefore lie
* between 0.2 and 1.2 V. A NaN fails every comparison and clears finite.
let swept = (length(tempc) eq 5) & (tempc[0] eq 0) & (tempc[1] eq 25) & (tempc[4] eq 100)
let biased = (vecmin(v(e1)) gt 0.2) & (vecmax(v(e1)) lt 1.2) & (vecmin(v(e2)) gt 0.2) & (vecmax(v(e2)) lt 1.2)
let finite = (abs(slope_mv_per_degc) lt 1e30) & (residual_degc lt 1e30) & (abs(dveb25_mv) lt 1e30)
let valid = swept & biased & finite

* FIGURES
if valid
  print slope_mv_per_degc residual_degc dveb25_mv
else
  echo Error: array_dc has no valid dVEB sweep and prints no figures
end
.endc

.end
