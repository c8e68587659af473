magpie_tg_sampler noise bench, sampled dVEB of two samplers on the PNP pair under trnoise sources sized by .noise on the static pair

.param vdd=3.3

* The track covers eight time constants of the slower emitter (22 ns at tt, 100 C with the extracted PNP
* pair), so the samples are independent. Two periods settle the start before the first sample.
* The sampled figure has read 4 to 11 % below the static one, and so below the prediction, so the run takes
* 800 samples, whose RMS scatters by 2.5 %, to keep the 20 % tolerance of the comparison four standard
* deviations away.
.param period=0.4u track=0.3u samples=800 settle=2
.csparam period={period}
.csparam track={track}
.csparam samples={samples}
.csparam settle={settle}
.csparam stop={0.1u + (samples + settle) * period}

* PAIR
vdd vdd 0 {vdd}
vss vss 0 0
i1 vdd e1 8u
i2 vdd e2 1u
xpnp e1 e2 vss magpie_pnp_array
vclk clk 0 pulse(0 {vdd} 0.1u 5n 5n {track - 5n} {period})
xtg1 vdd vss clk e1 vh1 magpie_tg_sampler
xtg2 vdd vss clk e2 vh2 magpie_tg_sampler
.ic v(vh1)=0.65 v(vh2)=0.65

* NOISE SOURCES
* As in the front end's noise bench, each gate's source sits on its emitter.
.include tg_noise_sources.sp
.csparam step={step}
.csparam switch1_na={switch1_na} emitter1_na={emitter1_na} switch2_na={switch2_na} emitter2_na={emitter2_na}
vsense_switch1 e1 nswitch1 0
inswitch1 nswitch1 0 trnoise({switch1_na * 1n} {step} 0 0)
vsense_emitter1 e1 nemitter1 0
inemitter1 nemitter1 0 trnoise({emitter1_na * 1n} {step} 0 0)
vsense_switch2 e2 nswitch2 0
inswitch2 nswitch2 0 trnoise({switch2_na * 1n} {step} 0 0)
vsense_emitter2 e2 nemitter2 0
inemitter2 nemitter2 0 trnoise({emitter2_na * 1n} {step} 0 0)

.control
set num_threads=1
set numdgt=7
tran 1n $&stop 0 $&step

* A failed let keeps the old value of its vector. valid is therefore cleared first, and each measure is
* preset to a value that fails.
let valid = 0

* SAMPLES
* Each value is read 100 ns before the next track, after the sampler has opened.
let dveb = v(vh1) - v(vh2)
let first = vector(samples)
let second = vector(samples)
let difference = vector(samples)
let index = 0
dowhile index < samples
  let at = (index + settle + 1) * period
  let held1 = 1e31
  let held2 = 1e31
  let held = 1e31
  meas tran held1 find v(vh1) at=$&at
  meas tran held2 find v(vh2) at=$&at
  meas tran held find dveb at=$&at
  let first[index] = held1
  let second[index] = held2
  let difference[index] = held
  let index = index + 1
end

* NOISE
* The standard deviation of the samples about their mean.
let found = (vecmax(abs(first)) lt 1e30) & (vecmax(abs(second)) lt 1e30) & (vecmax(abs(difference)) lt 1e30)
let tg_hold1_noise_uv = 1e6 * sqrt(mean((first - mean(first))^2) * samples / (samples - 1))
let tg_hold2_noise_uv = 1e6 * sqrt(mean((second - mean(second))^2) * samples / (samples - 1))
let tg_noise_uv = 1e6 * sqrt(mean((difference - mean(difference))^2) * samples / (samples - 1))
let noise_samples = samples

* TRACKING
* 10 ns before the last track ends, each hold node must lie within 1 mV of its emitter.
let last_track = 0.1u + (samples + settle - 1) * period + track - 10n
let drop1 = 1e31
let drop2 = 1e31
let gap1 = v(vh1) - v(e1)
let gap2 = v(vh2) - v(e2)
meas tran drop1 find gap1 at=$&last_track
meas tran drop2 find gap2 at=$&last_track
let tracked = (abs(drop1) lt 1m) & (abs(drop2) lt 1m)

* SOURCES
* A trnoise current of linear steps has about sqrt(2/3) of its amplitude as RMS. A source that ngspice read without
* its step makes no noise and no error, so each source's own current must come within 15 % of that.
let from = 0.1u + settle * period
let sensed = vector(4)
let sized = vector(4)
let sensed_switch1 = 1e31
let sensed_emitter1 = 1e31
let sensed_switch2 = 1e31
let sensed_emitter2 = 1e31
meas tran sensed_switch1 rms i(vsense_switch1) from=$&from to=$&stop
meas tran sensed_emitter1 rms i(vsense_emitter1) from=$&from to=$&stop
meas tran sensed_switch2 rms i(vsense_switch2) from=$&from to=$&stop
meas tran sensed_emitter2 rms i(vsense_emitter2) from=$&from to=$&stop
let sensed[0] = sensed_switch1
let sensed[1] = sensed_emitter1
let sensed[2] = sensed_switch2
let sensed[3] = sensed_emitter2
let sized[0] = 0.8165n * switch1_na
let sized[1] = 0.8165n * emitter1_na
let sized[2] = 0.8165n * switch2_na
let sized[3] = 0.8165n * emitter2_na
let alive = vecmax(abs(sensed - sized) - 0.15 * sized) lt 1e-15

* VALIDITY
* Every source alive, every sample found, both samplers closed and some noise on dVEB. A NaN fails every comparison.
let valid = alive & found & tracked & (tg_hold1_noise_uv ge 0) & (tg_hold2_noise_uv ge 0) & (tg_noise_uv gt 0)

if valid
  print tg_noise_uv tg_hold1_noise_uv tg_hold2_noise_uv noise_samples
else
  echo "Error: the TG noise bench is void"
end
.endc
.end
