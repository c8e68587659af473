magpie_tg_sampler pair bench, held dVEB of two samplers on the kit PNP pair against its DC value

.param vdd=3.3

* EMITTERS
vdd vdd 0 {vdd}
vss vss 0 0
i1 vdd e1 8u
i2 vdd e2 1u
xpnp e1 e2 vss magpie_pnp_array

* SAMPLERS
vclk clk 0 pulse(0 {vdd} 0.1u 5n 5n 1.995u 10u)
xtg1 vdd vss clk e1 vh1 magpie_tg_sampler
xtg2 vdd vss clk e2 vh2 magpie_tg_sampler

* The operating point is taken in hold, so it gives the bare emitters. The hold nodes start away from
* both, so that a sampler which never closes leaves them there and the run is void.
.ic v(vh1)=0.65 v(vh2)=0.65

.control
set num_threads=1
set numdgt=7
tran 1n 12.4u 0 10n

* A failed let keeps the old value of its vector. valid is therefore cleared first.
let valid = 0

* DC DVEB
let dc_e1 = v(e1)[0]
let dc_e2 = v(e2)[0]
let tg_dc_dveb_mv = 1000 * (dc_e1 - dc_e2)

* HELD DVEB
* The second track ends at 12.1 us and the difference is read 200 ns later. A measure keeps only seven
* digits, so the hold nodes are read against their DC values.
let held_error = 1e31
let first_drop = 1e31
let second_drop = 1e31
let sampled_error = 1000 * (v(vh1) - v(vh2)) - tg_dc_dveb_mv
meas tran held_error find sampled_error at=12.3u
let tg_sample_error_mv = held_error
let tg_dveb_mv = tg_dc_dveb_mv + tg_sample_error_mv

* TRACKING
* 10 ns before the clock falls, each hold node must lie within 10 mV of its emitter.
let first = v(vh1) - v(e1)
let second = v(vh2) - v(e2)
meas tran first_drop find first at=12.09u
meas tran second_drop find second at=12.09u

* VALIDITY
* Both emitters between 0.2 and 1.2 V, both samplers closed and every measure found. A NaN fails
* every comparison.
let biased = (dc_e1 gt 0.2) & (dc_e1 lt 1.2) & (dc_e2 gt 0.2) & (dc_e2 lt 1.2)
let tracked = (abs(first_drop) lt 10m) & (abs(second_drop) lt 10m)
let valid = biased & tracked & (abs(held_error) lt 1e30) & (abs(tg_dc_dveb_mv) lt 1e30)

if valid
  print tg_dc_dveb_mv tg_dveb_mv tg_sample_error_mv
else
  echo Error: tg_pair has no valid run and prints no figures
end
.endc

.end
