* boot_track: on-resistance and gate stress of the bootstrapped switch
* Two switches sit on copies of the kit PNPs' emitters at 8 uA and 1 uA. CLK starts in track, so the
* operating point has both switches on, then holds 8 us to charge the boost capacitors and tracks again.

.param vdd=3.3
.param itest=10u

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
xdut1 e1 vh1 clk vdd vss magpie_boot_switch
xdut2 e2 vh2 clk vdd vss magpie_boot_switch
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
let ron1_ohm = (after1 - before1) / 10u
let ron2_ohm = (after2 - before2) / 10u
let ron_ohm = ron1_ohm
if ron2_ohm > ron_ohm
  let ron_ohm = ron2_ohm
end

* GATE STRESS
* Every gate-to-terminal pair of the devices whose nodes leave the 0 to VDD range, on both switches.
* The clock logic stays within the supply, which is the floor of the figure.
let gate_stress_v = vdd
let stress = vecmax(abs(v(xdut1.g) - v(e1)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.g) - v(vh1)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.g) - v(vss)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.x) - v(xdut1.g)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.x) - v(xdut1.ct)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.y) - v(xdut1.ct)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.y) - v(vdd)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.yb) - v(xdut1.y)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.yb) - v(xdut1.ct)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.py) - v(xdut1.y)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.pyb) - v(xdut1.yb)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.pg) - v(xdut1.g)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.pe) - v(xdut1.cb)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.pe) - v(e1)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut1.pb) - v(xdut1.cb)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.g) - v(e2)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.g) - v(vh2)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.g) - v(vss)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.x) - v(xdut2.g)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.x) - v(xdut2.ct)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.y) - v(xdut2.ct)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.y) - v(vdd)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.yb) - v(xdut2.y)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.yb) - v(xdut2.ct)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.py) - v(xdut2.y)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.pyb) - v(xdut2.yb)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.pg) - v(xdut2.g)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.pe) - v(xdut2.cb)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.pe) - v(e2)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
let stress = vecmax(abs(v(xdut2.pb) - v(xdut2.cb)))
if stress > gate_stress_v
  let gate_stress_v = stress
end
print ron1_ohm ron2_ohm ron_ohm gate_stress_v
.endc
.end
