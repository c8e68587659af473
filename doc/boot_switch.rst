Bootstrapped switch and the sampled error
=========================================

Each emitter is sampled by an nfet_g5v0d10v5 switch whose gate is boosted by a cap_mim_m3_1
capacitor. The cell ``magpie_boot_switch`` holds the switch, its boost capacitor, the devices that
move the capacitor and its own clock logic, all thick-oxide. ``magpie_switch_pair`` places two of
them with the hold capacitors (``magpie_hold_cap``) and the equal emitter capacitors
(``magpie_emitter_cap``), which is the part of the front end that decides the sampled error.

Circuit
-------

The switch (MS) runs from E to VH. The boost capacitor sits between CT (top plate) and CB (bottom
plate).

.. list-table::
   :header-rows: 1

   * - Device
     - Connects
     - Gate
     - On during
   * - MS (fingers MS1 to MS5)
     - E to VH
     - G
     - track, boosted
   * - MC, pfet in the CT well
     - VDD to CT
     - Y
     - hold, charges the boost capacitor
   * - MT, pfet in the CT well
     - CT to G
     - X
     - track
   * - MG
     - G to VSS
     - PG
     - hold
   * - MB
     - CB to VSS
     - PB
     - hold
   * - ME
     - CB to E
     - PE
     - track
   * - MYU, MYBU, MYD, MYBD
     - level shifter on CT
     - PY, PYB
     - sets Y to CT (MC off) or to VSS (MC on)

Eight inverters give four delayed copies of CLK (C0 to C3). C0 to C1 is two fast inverters, C1 to
C2 and C2 to C3 each one slow inverter (0.42/4 µm) and one fast one. The phases are gates of these
copies:

.. list-table::
   :header-rows: 1

   * - Phase
     - Gate
     - Turns on the switch at
     - Turns off the switch at
   * - PY (MC on when high)
     - NOR(C0, C3)
     - falls first: MC off
     - rises last: MC on
   * - X (MT off when high)
     - NAND(C0, C1)
     - falls with C1: G joins CT
     - rises with C0: G leaves CT
   * - PG (G to VSS)
     - NOR(C0, C1)
     - falls with C0
     - rises with C1: switch off
   * - PB (CB to VSS)
     - NOR(C2, C3)
     - falls with C2
     - rises with C3
   * - PE (CB to E)
     - NOR(N2, N3), that is C2 and C3
     - rises with C3: G boosted
     - falls with C2: CB leaves E

At the start of track MC turns off, then G is joined to CT while CB still sits on VSS, so G charges
from the boost capacitor alone, then CB leaves VSS and moves onto E and lifts G by the emitter
voltage. At the end of track X goes to VDD first, so MT stops feeding G. G is then pulled to VSS one
inverter delay later, which is the sampling instant. CB leaves E only one slow stage after that and
returns to VSS one stage later, and only then does MC recharge CT to VDD.

We drive X from VDD rather than from CT on purpose. A level shifter on CT would take the charge for
X from the boost capacitor, and so through CB from the emitter, a few nanoseconds before the
sampling instant. The emitters recover from such a kick at their own rates (3.2 kΩ and 26 kΩ on
equal capacitors), which showed up directly as sampled error in the schematic study. With X at VDD,
MT sees 0.6 to 0.7 V less than its threshold while off, which leaks only during the few
nanoseconds before G is low. MC, in contrast, must stay firmly off for the whole track, because any
current that it draws from CT is drawn from the emitter through CB and shifts Q2's 1 µA bias. Its
gate Y is therefore driven from CT by the level shifter, whose transitions happen only while CB is
on VSS.

Every node stays inside the rails or at CT, and CT stays below VDD plus the emitter voltage, so
the largest gate-to-terminal voltage is about 4.3 V at 3.6 V. From power-up with CLK low, the logic
holds G, CB and Y at VSS and CT and X at VDD, so no node floats except the hold node itself.

Sizing
------

``magpie size`` sizes the boost capacitor and the switch at the lowest supply, every corner and
every temperature, at both emitters.

* The boosted VGS follows charge sharing between the boost capacitor Cb, charged to VDD with its
  top-plate parasitic Ct, and the gate capacitance Cg, which faces the channel:
  VGS = (VDD (Cb + Ct) − VIN Ct) / (Cb + Ct + Cg), that is VDD·Cb/(Cb + Cg) when Ct = 0.
  Cg is the charge that the switch fingers' gates take from VGS = 0 to the boosted VGS, integrated
  over the gm/ID table's gate capacitance and divided by that VGS, plus the gate net's own parasitic. The least boost capacitor that keeps VGS at 95 % of VDD at 2.5 V is chosen
  at the low MiM corner.
* Ron = 1/gds at 10 mV across the switch, from the table at the boosted VGS and with the source
  and body voltage at each emitter, plus the layout's route resistance. The narrowest switch whose
  Ron stays under 500 Ω/1.2 is chosen.

The two steps repeat until neither moves, because the switch's gate capacitance enters the charge
sharing.

Layout
------

The generator (src/layout/boot.rs) draws one finger per transistor of the netlist in a single row
inside one p+ ring on VSS. The logic pfets sit in an n-well on VDD and MT, MC, MYU and MYBU in an
n-well on CT, each with its own n+ ring. Every net has one met2 track above the row and each terminal
rises to it on met1. The boost capacitor, 2 x 2 plates of 11 µm, sits to the right of the ring, so
the clock lines do not run under its bottom plate.

Magic's extraction puts the diffusion and contact resistance of each source and drain into the
finger's path, about 100 Ω on each side of a finger, nearly independent of its width. Two fingers of
5 µm gave 98 Ω from E to VH with the channels shorted, and five fingers of 2.1 µm gave 41 Ω (an
operating point of the extracted cell with its transistors removed and each channel replaced by a
0 V source, from a script that is not committed). The
switch is therefore drawn as five fingers of 2.18 µm (``switch_finger_max_um = 2.5``), and the 41 Ω
enters the sizing as ``route_ohm``. The extraction of the two-finger layout put 7 fF of wiring on G
and 28.5 fF on CT, of which 14 fF lies across the boost capacitor and 9.6 fF to VSS. These figures,
with about 13 fF on the net Y (its wiring, MC's gate and MYD's drain), are the description's
``gate_parasitic_ff = 25`` and ``top_parasitic_ff = 10``. They were not measured again on the
five-finger layout, and the tool does not read them from the layout.

Results after extraction
------------------------

``signoff sim signoff/magpie.toml boot_track -j 3`` (2026-12-22), the 27 points of the
specification on the RC-extracted cell, against ``magpie predict``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Limit
   * - Ron, larger of the two emitters
     - 439.2 Ω
     - ss, 100 °C, 2.5 V
     - 500 Ω
   * - Least Ron
     - 222.0 Ω
     - ff, 0 °C, 3.6 V
     -
   * - Largest gate-to-terminal voltage
     - 4.23 V
     - ss, 0 °C, 3.6 V
     - 5.0 V
   * - Predicted Ron against the extracted one
     - −5.0 to −6.7 %
     - every point
     - 10 %

The prediction reads low at every point by about the same share, so what it misses is mostly the
boost. At ss, 100 °C and 2.5 V the extracted gate sits 2.35 V above the emitter, while the charge
sharing predicts 2.40 V.

From power-up with CLK low, at ff, 100 °C and VDD ramped to 3.6 V in 10 µs, G stays below 32 mV and
CT, X and YB reach VDD while CB and Y stay at VSS (``ngspice -b studies/boot_startup.sp`` on the
schematic, 2026-12-22).

Sampled error
-------------

The sampled error is measured on ``magpie_switch_pair`` by benches/pair_track.sp: the kit PNPs at
8 µA and 1 µA drive the two switches, and the held ΔVEB 200 ns after the falling edge is compared with
ΔVEB at the operating point, where both switches are on and no charge moves. All runs use
reltol = 1e-5 and a maximum step of 0.5 ns. Halving the step moved the figure by less than 0.015 mV
on the review deck and on the pair's schematic (``Convergence`` in tests/benches/test_pair_track.py).

At turn-off the switch puts about 5 mV of charge and gate feed-through on each hold node. The two
errors cancel in ΔVEB only as far as the two switches see equal terminals at the sampling instant.
What is left comes mostly from the difference of the two gate swings, which start from gates that
sit one ΔVEB apart, through the switch's overlap capacitance. It scales with the switch width and
falls with the hold capacitance.

Design choices
~~~~~~~~~~~~~~

``python3 studies/boot_order.py`` (2026-12-22, at commit bf7a180, with hold capacitors of 5 x 4
plates, 4.97 pF typical) runs the pair's schematic from ``make views`` with the boot switch or the
pair changed one thing at a time, at four points. Signed error in mV:

.. list-table::
   :header-rows: 1

   * - Variant
     - tt, 27 °C, 2.5 V
     - ss, 100 °C, 2.5 V
     - ff, 100 °C, 3.6 V
     - ff, 0 °C, 3.6 V
   * - As designed
     - −0.048
     - −0.055
     - −0.040
     - −0.046
   * - CB leaves E with the gate (ME gated by G)
     - −0.003
     - +0.071
     - +0.060
     - −0.027
   * - G pulled down as X rises, without the delay
     - −0.047
     - −0.054
     - −0.042
     - −0.047
   * - MC gated by G instead of the level shifter
     - −0.048
     - −0.054
     - −0.040
     - −0.046
   * - Hold capacitors of 12 plates (3.0 pF typical)
     - −0.079
     - −0.086
     - −0.074
     - −0.077
   * - No emitter capacitors
     - −0.229
     - −0.272
     - −0.733
     - −0.674

* The equal emitter capacitors carry the design. Without them the error passes the 0.15 mV row by up
  to five times, as in DR-1.
* Keeping CB on E until the gate is off lowers the worst point from 0.071 mV to 0.055 mV. With ME on
  the gate, CB leaves E during the gate's fall and the emitter moves while the switch still conducts.
* The delay between X and the gate's pull-down makes no difference here, because X rises from VDD
  and takes no charge from CT. An earlier version of the circuit drove X from CT through a second
  level shifter. That charge, drawn through CB from the emitters a few nanoseconds before the
  sampling instant, showed up as sampled error in our first schematic runs, whose decks are not kept.
* Gating MC by G, as in the classic bootstrap, gives the same error. The level shifter on Y is
  therefore not needed for the sampled error, and removing it would also take the Y net's 13 fF off
  the boost. We have not made that change.
* Hold capacitors of 5 x 4 plates rather than the 2.5 pF of DR-1 take the worst point of the
  schematic from 0.086 mV (3 pF) to 0.055 mV. After extraction the pair reads about twice the
  schematic's error, so the hold capacitors are now 6 x 4 plates (5.97 pF typical). Bottom-plate
  sampling was not tried.

After extraction
~~~~~~~~~~~~~~~~

``make pair-study`` (2026-12-22, at commit 175fcb6) runs the extracted ``magpie_switch_pair`` at the
27 points of the specification. Signed error of the held ΔVEB against its DC value, in mV:

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - 2.5 V
     - 3.3 V
     - 3.6 V
   * - tt, 0 °C
     - −0.082
     - −0.098
     - −0.106
   * - tt, 27 °C
     - −0.090
     - −0.105
     - −0.112
   * - tt, 100 °C
     - −0.108
     - −0.122
     - −0.128
   * - ss, 0 °C
     - −0.083
     - −0.098
     - −0.106
   * - ss, 27 °C
     - −0.092
     - −0.106
     - −0.113
   * - ss, 100 °C
     - −0.115
     - −0.127
     - −0.132
   * - ff, 0 °C
     - −0.097
     - −0.115
     - −0.125
   * - ff, 27 °C
     - −0.105
     - −0.122
     - −0.130
   * - ff, 100 °C
     - −0.112
     - −0.122
     - −0.127

Every point meets the 0.15 mV limit, with the worst at ss, 100 °C, 3.6 V (0.132 mV), so the margin
is 12 %. The droop over the 8 µs hold is at most 0.016 mV (ss, 100 °C, 3.3 V) against 0.1 mV. The
row boot_pair_error holds the worst point and boot_pair_droop the droop at ff, 100 °C, 3.6 V in every
signoff run.

The extracted error is about twice the schematic's and grows with the supply. The same study with
hold capacitors of 5 x 4 plates (commit bf7a180) read 0.095 to 0.151 mV, one point past the limit,
which is why the hold capacitors went to 6 x 4 plates. Going from 5 x 4 to 6 x 4 plates removed only
12 % of the error rather than the 17 % that the capacitance alone would give, so part of what the
extraction adds does not scale with the hold capacitor. The likely cause is the coupling between
each switch's gate drops and its VH drops in the row layout, through which the two gates' swings,
which differ by ΔVEB, reach the hold nodes. We have not confirmed it. A layout that shields G from VH,
or a narrower switch with less route resistance, is the next step if the front end needs more
margin.
