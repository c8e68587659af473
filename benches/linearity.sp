magpie_frontend linearity bench, sampled dVEB at 0, 25, 50, 75 and 100 C and its straight line

.param vdd=3.3

* FRONT END
* The clock, the start of the hold nodes and the sampling instant are those of the track bench, so
* that each temperature gives the sampled dVEB that the track bench would read there.
vdd vdd 0 {vdd}
iref iref 0 1u
vclk clk 0 pulse(0 {vdd} 0.1u 5n 5n 1.995u 10u)
xdut vdd 0 iref clk vh1 vh2 magpie_frontend
.ic v(vh1)=0.65 v(vh2)=0.65

* THERMOMETER
* Reads the circuit temperature in each run, so a sweep whose temperature did not change is void.
bthermometer thermometer 0 v = temper
rthermometer thermometer 0 1k

.control
set num_threads=1
set numdgt=7

* The results of each temperature are kept in the constants plot, which every later plot can read.
* They start at 1e31, which no valid run leaves and the validity test refuses. Each transient makes
* its own plot the current one.
setplot const
let tempc = 25 * vector(5)
let measured_c = 1e31 + vector(5)
let dc_mv = 1e31 + vector(5)
let sampled_mv = 1e31 + vector(5)
let biased = 0 * vector(5)
let referenced = 0 * vector(5)

* ONE RUN AT EACH TEMPERATURE
* Halving the 10 ns maximum step moves no figure by a tenth of its limit.
let index = 0
foreach temperature 0 25 50 75 100
  option temp=$temperature
  tran 1n 12.4u 0 10n
  * A failed let keeps the old value of its vector. Each run's vectors are therefore cleared first.
  let dc_e1 = 1e31
  let dc_e2 = 1e31
  let held = 1e31
  let dc_e1 = v(xdut.e1)[0]
  let dc_e2 = v(xdut.e2)[0]
  let dc_iref = v(iref)[0]
  * A measure keeps only seven digits, so the hold nodes are read against their DC values, 200 ns
  * after the second track as in the track bench.
  let sampled_error = 1000 * (v(vh1) - v(vh2) - dc_e1 + dc_e2)
  meas tran held find sampled_error at=12.3u
  let const.measured_c[index] = v(thermometer)[0]
  let const.dc_mv[index] = 1000 * (dc_e1 - dc_e2)
  let const.sampled_mv[index] = 1000 * (dc_e1 - dc_e2) + held
  let const.biased[index] = (dc_e1 gt 0.2) & (dc_e1 lt 1.2) & (dc_e2 gt 0.2) & (dc_e2 lt 1.2)
  let const.referenced[index] = (dc_iref gt 0.1) & (dc_iref lt vecmax(v(vdd)) - 0.1)
  let index = index + 1
end

* STRAIGHT-LINE FIT
* Least squares over the five sampled values; the residual is the largest deviation from the line
* in degrees of the line's own slope.
let valid = 0
let offset = const.tempc - mean(const.tempc)
let slope_mv_per_degc = mean(offset * (const.sampled_mv - mean(const.sampled_mv))) / mean(offset * offset)
let deviation_mv = const.sampled_mv - mean(const.sampled_mv) - slope_mv_per_degc * offset
let residual_degc = vecmax(abs(deviation_mv)) / abs(slope_mv_per_degc)

* FIGURES AT EACH TEMPERATURE
let dveb0_mv = const.sampled_mv[0]
let dveb25_mv = const.sampled_mv[1]
let dveb50_mv = const.sampled_mv[2]
let dveb75_mv = const.sampled_mv[3]
let dveb100_mv = const.sampled_mv[4]
let dc_dveb0_mv = const.dc_mv[0]
let dc_dveb25_mv = const.dc_mv[1]
let dc_dveb50_mv = const.dc_mv[2]
let dc_dveb75_mv = const.dc_mv[3]
let dc_dveb100_mv = const.dc_mv[4]

* VALIDITY
* Five runs, each at its own temperature, with both emitters between 0.2 and 1.2 V and IREF between
* the rails. A NaN fails every comparison.
let swept = (index eq 5) & (vecmax(abs(const.measured_c - const.tempc)) lt 1e-6)
let finite = (vecmax(abs(const.sampled_mv)) lt 1e30) & (vecmax(abs(const.dc_mv)) lt 1e30) & (abs(slope_mv_per_degc) lt 1e30) & (residual_degc lt 1e30)
let valid = swept & finite & (vecmin(const.biased) eq 1) & (vecmin(const.referenced) eq 1)

if valid
  print slope_mv_per_degc residual_degc
  print dveb0_mv dveb25_mv dveb50_mv dveb75_mv dveb100_mv
  print dc_dveb0_mv dc_dveb25_mv dc_dveb50_mv dc_dveb75_mv dc_dveb100_mv
else
  echo Error: linearity has no valid sweep and prints no figures
end
.endc

.end
