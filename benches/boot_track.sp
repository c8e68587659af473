* boot_track: on-resistance and gate stress of the bootstrapped switch
* Two switches sit on copies of the kit PNPs' emitters at 8 uA and 1 uA. CLK starts in track, so the
* operating point has both switches on, then holds 8 us to charge the boost capacitors and tracks again.

.param vdd=3.3
.param itest=10u
.csparam itest={itest}

* EMITTERS
vdd vdd 0 {vdd}
vss vss 0 0
i1 vdd q1 8u
i2 vdd q2 1u
xq1 vss vss q1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* The switches see stiff copies of the emitters, so the test current moves only the hold side.
e1 e1 0 q1 0 1
e2 e2 0 q2 0 1

* SWITCHES
vclk clk 0 pulse({vdd} 0 1u 5n 5n 8u 10u)
xdut1 e1 vh1 g1 clk vdd vss magpie_boot_switch
xdut2 e2 vh2 g2 clk vdd vss magpie_boot_switch
ch1 vh1 0 4p
ch2 vh2 0 4p

* Test current out of each hold node from 10 us, inside the second track (9 to 11 us).
it1 vh1 0 pwl(0 0 10u 0 10.01u {itest})
it2 vh2 0 pwl(0 0 10u 0 10.01u {itest})

.control
set num_threads=1
set numdgt=7
tran 0.1n 11u 0 1n

* ON-RESISTANCE
let drop1 = v(e1) - v(vh1)
let drop2 = v(e2) - v(vh2)
meas tran before1 find drop1 at=9.95u
meas tran after1 find drop1 at=10.5u
meas tran before2 find drop2 at=9.95u
meas tran after2 find drop2 at=10.5u
let first = (after1 - before1) / itest
let second = (after2 - before2) / itest
let larger = first
if second > larger
  let larger = second
end

* GATE STRESS
* Every gate-to-terminal pair of the devices whose nodes leave the 0 to VDD range, on both switches.
* The clock logic stays within the supply, which is the floor of the figure.
let worst = vdd
let stress = vecmax(abs(v(g1) - v(e1)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(g1) - v(vh1)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(g1) - v(vss)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.x) - v(g1)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.x) - v(xdut1.ct)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.y) - v(xdut1.ct)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.y) - v(vdd)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.yb) - v(xdut1.y)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.yb) - v(xdut1.ct)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.py) - v(xdut1.y)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.pyb) - v(xdut1.yb)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.pg) - v(g1)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.pe) - v(xdut1.cb)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.pe) - v(e1)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut1.pb) - v(xdut1.cb)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(g2) - v(e2)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(g2) - v(vh2)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(g2) - v(vss)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.x) - v(g2)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.x) - v(xdut2.ct)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.y) - v(xdut2.ct)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.y) - v(vdd)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.yb) - v(xdut2.y)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.yb) - v(xdut2.ct)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.py) - v(xdut2.y)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.pyb) - v(xdut2.yb)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.pg) - v(g2)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.pe) - v(xdut2.cb)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.pe) - v(e2)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xdut2.pb) - v(xdut2.cb)))
if stress > worst
  let worst = stress
end
* FIGURES
* Every probed net enters the figures, so a net missing from the switch leaves them unset and the run void.
let probes = vecmax(v(g1)) + vecmax(v(xdut1.ct)) + vecmax(v(xdut1.cb)) + vecmax(v(xdut1.x)) + vecmax(v(xdut1.y)) + vecmax(v(xdut1.yb)) + vecmax(v(xdut1.py)) + vecmax(v(xdut1.pyb)) + vecmax(v(xdut1.pg)) + vecmax(v(xdut1.pe)) + vecmax(v(xdut1.pb)) + vecmax(v(g2)) + vecmax(v(xdut2.ct)) + vecmax(v(xdut2.cb)) + vecmax(v(xdut2.x)) + vecmax(v(xdut2.y)) + vecmax(v(xdut2.yb)) + vecmax(v(xdut2.py)) + vecmax(v(xdut2.pyb)) + vecmax(v(xdut2.pg)) + vecmax(v(xdut2.pe)) + vecmax(v(xdut2.pb))
let ron1_ohm = first + 0 * probes
let ron2_ohm = second + 0 * probes
let ron_ohm = larger + 0 * probes
let gate_stress_v = worst + 0 * probes
print ron1_ohm ron2_ohm ron_ohm gate_stress_v
.endc
.end
