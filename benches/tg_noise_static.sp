magpie_tg_sampler static noise bench, two samplers on the PNP pair with each gate a resistor of its on-resistance, and the sizes of the TG noise bench's trnoise sources

.param vdd=3.3

* Ron of each gate at its emitter (0.60 and 0.47 V), read between the inputs of 0.4 and 0.65 V of the tg_track
* bench on the extracted sampler at tt, 100 C, 2.5 V. The kT/C part of a gate does not depend on its
* resistance, which only places its pole.
.param ron1=269 ron2=242

* Step of the TG noise bench's trnoise sources, a fifth of the slower emitter's time constant
.param step=4n
.csparam step={step}

* PAIR
* The sampler's hold capacitor is two MiM units of 11 x 11 um on each hold node, as in magpie_tg_sampler.
vdd vdd 0 {vdd}
vss vss 0 0
i1 vdd e1 dc 8u ac 1
i2 vdd e2 dc 1u
xpnp e1 e2 vss magpie_pnp_array
r1 e1 vh1 {ron1}
r2 e2 vh2 {ron2}
xhold11 vh1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xhold12 vh1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xhold21 vh2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xhold22 vh2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* TEST CURRENTS
itest1 0 e1 dc 0 ac 0
itest2 0 e2 dc 0 ac 0

.control
set num_threads=1
set numdgt=7
* ngspice has no noise analysis under KLU.
option sparse

* A failed let keeps the old value of its vector. valid is therefore cleared first.
let valid = 0

* The band runs from about the inverse of the TG noise bench's 200 samples of 0.5 us up past every pole.
noise v(vh1,vh2) i1 dec 40 10k 100g 1
setplot noise1
let power = integ(onoise_spectrum^2)
let last = power[length(power) - 1]
set dveb_power = "$&last"

noise v(vh1) i1 dec 40 10k 100g 1
setplot noise3
let power = integ(onoise_spectrum^2)
let last = power[length(power) - 1]
set hold1_power = "$&last"
let power = integ(onoise_r1^2)
let last = power[length(power) - 1]
set switch1_power = "$&last"

noise v(vh2) i1 dec 40 10k 100g 1
setplot noise5
let power = integ(onoise_spectrum^2)
let last = power[length(power) - 1]
set hold2_power = "$&last"
let power = integ(onoise_r2^2)
let last = power[length(power) - 1]
set switch2_power = "$&last"

* SOURCE TRANSFERS
* As in the front end's static bench. The unit input of the noise analyses is cleared first.
alter @i1[acmag] = 0
alter @itest1[acmag] = 1
ac dec 40 10k 100g
let shape = (sin(pi * real(frequency) * step) / (pi * real(frequency) * step))^4
let power = integ(2 * step * shape * mag(v(vh1))^2)
let last = power[length(power) - 1]
set gain1 = "$&last"
let power = integ(mag(v(vh1))^2)
let last = mag(v(vh1)[0])^2 / (4 * power[length(power) - 1])
set tau1 = "$&last"

alter @itest1[acmag] = 0
alter @itest2[acmag] = 1
ac dec 40 10k 100g
let shape = (sin(pi * real(frequency) * step) / (pi * real(frequency) * step))^4
let power = integ(2 * step * shape * mag(v(vh2))^2)
let last = power[length(power) - 1]
set gain2 = "$&last"
let power = integ(mag(v(vh2))^2)
let last = mag(v(vh2)[0])^2 / (4 * power[length(power) - 1])
set tau2 = "$&last"

* FIGURES
* Each emitter's source carries its PNP's shot noise, and each switch's source its gate's thermal noise.
let tg_static_noise_uv = 1e6 * sqrt($dveb_power)
let tg_static_hold1_uv = 1e6 * sqrt($hold1_power)
let tg_static_hold2_uv = 1e6 * sqrt($hold2_power)
let tg_static_switch1_uv = 1e6 * sqrt($switch1_power)
let tg_static_switch2_uv = 1e6 * sqrt($switch2_power)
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
  print tg_static_noise_uv tg_static_hold1_uv tg_static_hold2_uv tg_static_switch1_uv tg_static_switch2_uv
  print source_switch1_na source_emitter1_na source_switch2_na source_emitter2_na source_step_ns
  print emitter1_tau_ns emitter2_tau_ns
else
  echo "Error: the TG static noise bench is void"
end
.endc
.end
