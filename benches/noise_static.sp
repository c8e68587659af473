magpie_frontend static noise bench, each switch a resistor of its on-resistance, and the sizes of the noise bench's trnoise sources

.param vdd=3.3

* Ron of each switch from the track bench on the extracted front end at tt, 100 C, 2.5 V. The kT/C part of
* a switch does not depend on its resistance, which only places its pole.
.param ron1=434.7 ron2=426.2

* Step of the noise bench's trnoise sources, about a fifth of the slower emitter's time constant. The faster emitter
* (about 54 ns) sees a source that is no longer white, and its gain below holds that exactly.
.param step=75n
.csparam step={step}

* FRONT END
vdd vdd 0 {vdd}
iref iref 0 dc 1u ac 1
xcore vdd 0 iref e1 e2 magpie_dveb_core
r1 e1 vh1 {ron1}
r2 e2 vh2 {ron2}
xhold1 vh1 0 magpie_hold_cap
xhold2 vh2 0 magpie_hold_cap
xemitter1 e1 0 magpie_emitter_cap
xemitter2 e2 0 magpie_emitter_cap

* TEST CURRENTS
* Unit currents into each emitter give the transfer of a source there to its hold node.
itest1 0 e1 dc 0 ac 0
itest2 0 e2 dc 0 ac 0

.control
set num_threads=1
set numdgt=7
* ngspice has no noise analysis under KLU.
option sparse

* A failed let keeps the old value of its vector. valid is therefore cleared first.
let valid = 0

* Each analysis writes plots of its own, so every power is kept as a variable before the next one. The band
* runs from about the inverse of the noise bench's 200 samples of 2.5 us up past every pole.
noise v(vh1,vh2) iref dec 40 2k 10g 1
setplot noise1
let power = integ(onoise_spectrum^2)
let last = power[length(power) - 1]
set dveb_power = "$&last"

noise v(vh1) iref dec 40 2k 10g 1
setplot noise3
let power = integ(onoise_spectrum^2)
let last = power[length(power) - 1]
set hold1_power = "$&last"
let power = integ(onoise_r1^2)
let last = power[length(power) - 1]
set switch1_power = "$&last"

noise v(vh2) iref dec 40 2k 10g 1
setplot noise5
let power = integ(onoise_spectrum^2)
let last = power[length(power) - 1]
set hold2_power = "$&last"
let power = integ(onoise_r2^2)
let last = power[length(power) - 1]
set switch2_power = "$&last"

* SOURCE TRANSFERS
* A trnoise current of amplitude A and step T has the density 2 A^2 T sinc(f T)^4, with linear steps between its
* points. Each gain is the hold node's power for A = 1 A, and each time constant the emitter's, from the
* power of a plain unit current. The reference's unit input of the noise analyses is cleared first.
alter @iref[acmag] = 0
alter @itest1[acmag] = 1
ac dec 40 2k 10g
let shape = (sin(pi * real(frequency) * step) / (pi * real(frequency) * step))^4
let power = integ(2 * step * shape * mag(v(vh1))^2)
let last = power[length(power) - 1]
set gain1 = "$&last"
let power = integ(mag(v(vh1))^2)
let last = mag(v(vh1)[0])^2 / (4 * power[length(power) - 1])
set tau1 = "$&last"

alter @itest1[acmag] = 0
alter @itest2[acmag] = 1
ac dec 40 2k 10g
let shape = (sin(pi * real(frequency) * step) / (pi * real(frequency) * step))^4
let power = integ(2 * step * shape * mag(v(vh2))^2)
let last = power[length(power) - 1]
set gain2 = "$&last"
let power = integ(mag(v(vh2))^2)
let last = mag(v(vh2)[0])^2 / (4 * power[length(power) - 1])
set tau2 = "$&last"

* FIGURES
* Each emitter's source carries its PNP, its mirror fingers and its share of the reference. The reference is common
* to both channels, so the independent sources leave out the small covariance of the two hold nodes.
let static_noise_uv = 1e6 * sqrt($dveb_power)
let static_hold1_uv = 1e6 * sqrt($hold1_power)
let static_hold2_uv = 1e6 * sqrt($hold2_power)
let static_switch1_uv = 1e6 * sqrt($switch1_power)
let static_switch2_uv = 1e6 * sqrt($switch2_power)
let source_switch1_na = 1e9 * sqrt($switch1_power / $gain1)
let source_emitter1_na = 1e9 * sqrt(($hold1_power - $switch1_power) / $gain1)
let source_switch2_na = 1e9 * sqrt($switch2_power / $gain2)
let source_emitter2_na = 1e9 * sqrt(($hold2_power - $switch2_power) / $gain2)
let emitter1_tau_ns = 1e9 * $tau1
let emitter2_tau_ns = 1e9 * $tau2
let source_step_ns = 1e9 * step

* VALIDITY
* Every power positive and below 1 mV^2, each switch's part below its node's total. A NaN fails every comparison.
let powers = vector(5)
let powers[0] = $dveb_power
let powers[1] = $hold1_power
let powers[2] = $hold2_power
let powers[3] = $switch1_power
let powers[4] = $switch2_power
let bounded = (vecmin(powers) gt 0) & (vecmax(powers) lt 1e-6)
let parted = ($switch1_power lt $hold1_power) & ($switch2_power lt $hold2_power)
let valid = bounded & parted & ($tau1 gt 0) & ($tau2 gt 0)

if valid
  print static_noise_uv static_hold1_uv static_hold2_uv static_switch1_uv static_switch2_uv
  print source_switch1_na source_emitter1_na source_switch2_na source_emitter2_na source_step_ns
  print emitter1_tau_ns emitter2_tau_ns
else
  echo "Error: the static noise bench is void"
end
.endc
.end
