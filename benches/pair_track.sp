* pair_track: sampled dVEB of two boot switches against its DC value
* The kit PNPs at 8 uA and 1 uA drive the pair. CLK starts in track, so the operating point holds both
* switches on and gives the DC emitters; the sample of the second track, taken at 11 us, is measured
* once the turn-off sequence has settled, 200 ns after the edge, and then held until the next rising
* edge at 19 us. The droop over that window is scaled to the full 8 us of hold.

.param vdd=3.3

* EMITTERS
vdd vdd 0 {vdd}
vss vss 0 0
i1 vdd e1 8u
i2 vdd e2 1u
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* PAIR
vclk clk 0 pulse({vdd} 0 1u 5n 5n 8u 10u)
xdut e1 e2 vh1 vh2 g1 g2 clk vdd vss magpie_switch_pair

.control
set num_threads=1
set numdgt=7
* The sampled error hangs on the simulator's accuracy, so the step is held to 0.5 ns throughout.
tran 0.1n 19u 0 0.5n

let sampled = v(vh1) - v(vh2)
let emitters = v(e1) - v(e2)
meas tran dc find emitters at=0
meas tran held find sampled at=11.2u
meas tran first_start find v(vh1) at=11.2u
meas tran first_end find v(vh1) at=18.995u
meas tran second_start find v(vh2) at=11.2u
meas tran second_end find v(vh2) at=18.995u

let dc_dveb_mv = 1000 * dc
let dveb_error_signed_mv = 1000 * (held - dc)
let dveb_error_mv = abs(dveb_error_signed_mv)
let scale = 8u / (18.995u - 11.2u)
let droop_mv = 1000 * scale * abs(first_end - first_start)
let second_droop = 1000 * scale * abs(second_end - second_start)
if second_droop > droop_mv
  let droop_mv = second_droop
end
print dc_dveb_mv dveb_error_signed_mv dveb_error_mv droop_mv
.endc
.end
