magpie_frontend track bench, Ron, sampled dVEB, droop, supply current, gate stress and turn-off order

.param vdd=3.3
.param itest=10u
.csparam itest={itest}

* FRONT END
vdd vdd 0 {vdd}
iref iref 0 1u
vclk clk 0 pulse(0 {vdd} 0.1u 5n 5n 1.995u 10u)
xdut vdd 0 iref clk vh1 vh2 magpie_frontend

* The operating point is taken in hold, with both switches off, so the hold nodes need a start. One
* value near both emitters serves, because the first track resets them and only the second is sampled.
* uic is left out, since .ic reaches the other pieces of an extracted net only without it.
.ic v(vh1)=0.65 v(vh2)=0.65

* TEST CURRENT
* Each source runs from E to VH inside the first track and returns through its own switch, so it
* leaves the emitter bias alone. It stops 500 ns before the track ends, which gives the emitters
* time to recover from the charge that it moved onto the hold capacitors.
itest1 xdut.e1 vh1 pwl(0 0 1.2u 0 1.21u {itest} 1.6u {itest} 1.61u 0)
itest2 xdut.e2 vh2 pwl(0 0 1.2u 0 1.21u {itest} 1.6u {itest} 1.61u 0)

.control
set num_threads=1
set numdgt=7
* Halving the 10 ns maximum step moves none of the sampled figures by a tenth of its limit.
tran 1n 12.4u 0 10n

* A failed let keeps the old value of its vector. valid is therefore cleared first.
let valid = 0

* DC DVEB
let dc_e1 = v(xdut.e1)[0]
let dc_e2 = v(xdut.e2)[0]
let dc_iref = v(iref)[0]
let dc_dveb_mv = 1000 * (dc_e1 - dc_e2)

* ON-RESISTANCE
* Ron is the change of V(VH) - V(E) across the test current, read 10 ns before it starts and 380 ns
* after, so that the slow settling of the emitters cancels.
let drop1 = v(vh1) - v(xdut.e1)
let drop2 = v(vh2) - v(xdut.e2)
meas tran before1 find drop1 at=1.19u
meas tran after1 find drop1 at=1.59u
meas tran before2 find drop2 at=1.19u
meas tran after2 find drop2 at=1.59u
meas tran gate1 find v(xdut.g1) at=1.59u
meas tran gate2 find v(xdut.g2) at=1.59u
meas tran emitter1 find v(xdut.e1) at=1.59u
meas tran emitter2 find v(xdut.e2) at=1.59u
meas tran hold1 find v(vh1) at=1.59u
meas tran hold2 find v(vh2) at=1.59u
let ron_gate1_v = gate1
let ron_gate2_v = gate2
let ron_emitter1_v = emitter1
let ron_emitter2_v = emitter2
let ron_hold1_v = hold1
let ron_hold2_v = hold2
let ron1_ohm = (after1 - before1) / itest
let ron2_ohm = (after2 - before2) / itest
let ron_ohm = ron1_ohm
if ron2_ohm > ron_ohm
  let ron_ohm = ron2_ohm
end

* SAMPLED DVEB
* A measure keeps only seven digits, so the hold nodes are read against their DC values. One degree
* of dVEB is (k/q) ln 64 = 0.358384 mV.
let sampled_error = 1000 * (v(vh1) - v(vh2)) - dc_dveb_mv
meas tran held_error find sampled_error at=12.3u
let dveb_error_signed_mv = held_error
let dveb_mv = dc_dveb_mv + dveb_error_signed_mv
let dveb_error_mv = abs(dveb_error_signed_mv)
let dveb_degc = dveb_mv / 0.358384

* DROOP
* From 200 ns after the first track to the second, scaled to the 8 us hold.
let shift1 = v(vh1) - dc_e1
let shift2 = v(vh2) - dc_e2
meas tran first_start find shift1 at=2.3u
meas tran first_end find shift1 at=10.095u
meas tran second_start find shift2 at=2.3u
meas tran second_end find shift2 at=10.095u
let scale = 8u / (10.095u - 2.3u)
let droop_mv = 1000 * scale * abs(first_end - first_start)
let second_droop = 1000 * scale * abs(second_end - second_start)
if second_droop > droop_mv
  let droop_mv = second_droop
end

* SUPPLY CURRENT
* One whole period, from the first falling edge to the second.
meas tran supply avg i(vdd) from=2.1u to=12.1u
let idd_ua = -1e6 * supply

* GATE STRESS
* Every gate-to-terminal pair of the devices whose nodes leave the 0 to VDD range, on both switches.
* The clock logic stays within the supply, which is the floor of the figure.
let stress = vector(31)
let stress[0] = vecmax(v(vdd))
let stress[1] = vecmax(abs(v(xdut.g1) - v(xdut.e1)))
let stress[2] = vecmax(abs(v(xdut.g1) - v(vh1)))
let stress[3] = vecmax(abs(v(xdut.g1)))
let stress[4] = vecmax(abs(v(xdut.xpair.xboot1.x) - v(xdut.g1)))
let stress[5] = vecmax(abs(v(xdut.xpair.xboot1.x) - v(xdut.xpair.xboot1.ct)))
let stress[6] = vecmax(abs(v(xdut.xpair.xboot1.y) - v(xdut.xpair.xboot1.ct)))
let stress[7] = vecmax(abs(v(xdut.xpair.xboot1.y) - v(vdd)))
let stress[8] = vecmax(abs(v(xdut.xpair.xboot1.yb) - v(xdut.xpair.xboot1.y)))
let stress[9] = vecmax(abs(v(xdut.xpair.xboot1.yb) - v(xdut.xpair.xboot1.ct)))
let stress[10] = vecmax(abs(v(xdut.xpair.xboot1.py) - v(xdut.xpair.xboot1.y)))
let stress[11] = vecmax(abs(v(xdut.xpair.xboot1.pyb) - v(xdut.xpair.xboot1.yb)))
let stress[12] = vecmax(abs(v(xdut.xpair.xboot1.pg) - v(xdut.g1)))
let stress[13] = vecmax(abs(v(xdut.xpair.xboot1.pe) - v(xdut.xpair.xboot1.cb)))
let stress[14] = vecmax(abs(v(xdut.xpair.xboot1.pe) - v(xdut.e1)))
let stress[15] = vecmax(abs(v(xdut.xpair.xboot1.pb) - v(xdut.xpair.xboot1.cb)))
let stress[16] = vecmax(abs(v(xdut.g2) - v(xdut.e2)))
let stress[17] = vecmax(abs(v(xdut.g2) - v(vh2)))
let stress[18] = vecmax(abs(v(xdut.g2)))
let stress[19] = vecmax(abs(v(xdut.xpair.xboot2.x) - v(xdut.g2)))
let stress[20] = vecmax(abs(v(xdut.xpair.xboot2.x) - v(xdut.xpair.xboot2.ct)))
let stress[21] = vecmax(abs(v(xdut.xpair.xboot2.y) - v(xdut.xpair.xboot2.ct)))
let stress[22] = vecmax(abs(v(xdut.xpair.xboot2.y) - v(vdd)))
let stress[23] = vecmax(abs(v(xdut.xpair.xboot2.yb) - v(xdut.xpair.xboot2.y)))
let stress[24] = vecmax(abs(v(xdut.xpair.xboot2.yb) - v(xdut.xpair.xboot2.ct)))
let stress[25] = vecmax(abs(v(xdut.xpair.xboot2.py) - v(xdut.xpair.xboot2.y)))
let stress[26] = vecmax(abs(v(xdut.xpair.xboot2.pyb) - v(xdut.xpair.xboot2.yb)))
let stress[27] = vecmax(abs(v(xdut.xpair.xboot2.pg) - v(xdut.g2)))
let stress[28] = vecmax(abs(v(xdut.xpair.xboot2.pe) - v(xdut.xpair.xboot2.cb)))
let stress[29] = vecmax(abs(v(xdut.xpair.xboot2.pe) - v(xdut.e2)))
let stress[30] = vecmax(abs(v(xdut.xpair.xboot2.pb) - v(xdut.xpair.xboot2.cb)))
let gate_stress_v = vecmax(stress)

* TURN-OFF ORDER
* From the gate below 0.2 V to PE, the gate of ME, falling through half the supply, when the boost
* capacitor leaves the emitter. A negative margin means that it left first.
let release1 = v(xdut.xpair.xboot1.pe) / v(vdd)
let release2 = v(xdut.xpair.xboot2.pe) / v(vdd)
meas tran margin1 trig v(xdut.g1) val=0.2 fall=1 td=12u targ release1 val=0.5 fall=1 td=12u
meas tran margin2 trig v(xdut.g2) val=0.2 fall=1 td=12u targ release2 val=0.5 fall=1 td=12u
let turnoff_margin_ns = 1e9 * margin1
let second_margin = 1e9 * margin2
if second_margin < turnoff_margin_ns
  let turnoff_margin_ns = second_margin
end

* VALIDITY
* A dead mirror leaves both emitters near 0 V without an error, so every emitter must lie between
* 0.2 and 1.2 V and IREF between the rails. Every probed net and every figure enters valid, so a
* missing net or a failed measure leaves it at 0.
let probes = vecmax(v(xdut.xpair.xboot1.ct)) + vecmax(v(xdut.xpair.xboot1.cb)) + vecmax(v(xdut.xpair.xboot1.x)) + vecmax(v(xdut.xpair.xboot1.y)) + vecmax(v(xdut.xpair.xboot1.yb)) + vecmax(v(xdut.xpair.xboot1.py)) + vecmax(v(xdut.xpair.xboot1.pyb)) + vecmax(v(xdut.xpair.xboot1.pg)) + vecmax(v(xdut.xpair.xboot1.pe)) + vecmax(v(xdut.xpair.xboot1.pb)) + vecmax(v(xdut.xpair.xboot2.ct)) + vecmax(v(xdut.xpair.xboot2.cb)) + vecmax(v(xdut.xpair.xboot2.x)) + vecmax(v(xdut.xpair.xboot2.y)) + vecmax(v(xdut.xpair.xboot2.yb)) + vecmax(v(xdut.xpair.xboot2.py)) + vecmax(v(xdut.xpair.xboot2.pyb)) + vecmax(v(xdut.xpair.xboot2.pg)) + vecmax(v(xdut.xpair.xboot2.pe)) + vecmax(v(xdut.xpair.xboot2.pb))
let biased = (dc_e1 gt 0.2) & (dc_e1 lt 1.2) & (dc_e2 gt 0.2) & (dc_e2 lt 1.2)
let referenced = (dc_iref gt 0.1) & (dc_iref lt vecmax(v(vdd)) - 0.1)
let figures = abs(probes) + abs(dc_dveb_mv) + abs(dveb_error_mv) + abs(ron1_ohm) + abs(ron2_ohm) + abs(droop_mv) + abs(second_droop) + abs(idd_ua) + abs(gate_stress_v) + abs(turnoff_margin_ns) + abs(second_margin)
let operating = abs(ron_gate1_v) + abs(ron_gate2_v) + abs(ron_emitter1_v) + abs(ron_emitter2_v) + abs(ron_hold1_v) + abs(ron_hold2_v)
let valid = biased & referenced & (figures + operating lt 1e30)

* FIGURES
let pass = (ron_ohm le 500) & (dveb_error_mv le 0.15) & (idd_ua le 25) & (gate_stress_v le 5.0) & (droop_mv le 0.1) & (turnoff_margin_ns ge 0.5)
if valid
  print dc_dveb_mv dveb_mv dveb_error_signed_mv dveb_error_mv dveb_degc
  print ron1_ohm ron2_ohm ron_ohm ron_gate1_v ron_gate2_v ron_emitter1_v ron_emitter2_v ron_hold1_v ron_hold2_v
  print droop_mv idd_ua gate_stress_v turnoff_margin_ns pass
else
  echo Error: track has no valid run and prints no figures
end
.endc

.end
