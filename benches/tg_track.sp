magpie_tg_sampler track bench, on-resistance at the end of track over the input range

.param vdd=3.3
.param itest=10u
.csparam itest={itest}

* SAMPLER
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.1u 5n 5n 1.995u 10u)
vin vin 0 0.65
xdut vdd vss clk vin vh magpie_tg_sampler

* TEST CURRENT
* Into VH and back through the gate to VIN, first positive and then negative, and off again before
* the clock falls at 2.1 us.
itest vin vh pwl(0 0 1.5u 0 1.51u {itest} 1.8u {itest} 1.81u {-itest} 2.08u {-itest} 2.09u 0)

.control
set num_threads=1
set numdgt=7

* The results of each input are kept in the constants plot, which every later plot can read.
setplot const
let levels = vector(3)
let inputs_v = 1e31 + vector(3)
let ron = 1e31 + vector(3)
let measured = 0 * vector(3)

* ONE RUN AT EACH INPUT
* The inputs span the emitters over temperature. Ron rises steadily with the input at every corner,
* because the pfet stays off up to 0.9 V, so the top of the range sets the figure.
let index = 0
foreach level 0.4 0.65 0.9
  alter vin dc=$level
  let const.levels[index] = $level
  tran 1n 2.1u 0 10n
  * A failed measure keeps the old value of its vector. Each run's vectors are therefore cleared first.
  let forward = 1e31
  let reverse = 1e31
  let input = 1e31
  let drop = v(vh) - v(vin)
  meas tran forward find drop at=1.79u
  meas tran reverse find drop at=2.07u
  meas tran input find v(vin) at=2.07u
  let const.inputs_v[index] = input
  let const.ron[index] = (forward - reverse) / (2 * itest)
  let const.measured[index] = (abs(forward) lt 1e30) & (abs(reverse) lt 1e30) & (abs(input) lt 1e30)
  let index = index + 1
end

* FIGURES AT EACH INPUT
let valid = 0
let ron_0p40_ohm = const.ron[0]
let ron_0p65_ohm = const.ron[1]
let ron_0p90_ohm = const.ron[2]
let ron_ohm = vecmax(const.ron)

* VALIDITY
* Three runs, each at its own input, with every measure found. A NaN fails every comparison.
let swept = (index eq 3) & (vecmax(abs(const.inputs_v - const.levels)) lt 1e-6)
let finite = (vecmax(abs(const.ron)) lt 1e30)
let valid = swept & finite & (vecmin(const.measured) eq 1)

if valid
  print ron_0p40_ohm ron_0p65_ohm ron_0p90_ohm ron_ohm
else
  echo Error: tg_track has no valid run and prints no figures
end
.endc

.end
