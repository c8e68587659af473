# magpie-sizer

magpie-sizer sizes, draws and signs off the sampling front end of a primary temperature sensor on SKY130. Two substrate PNPs (sky130_fd_pr__pnp_05v5_W3p40L3p40) sit in a 3x3 common-centroid array, Q1 one unit at the centre and Q2 the eight around it. Biased at 8:1, they run at a current density ratio of N = 64, so ΔVEB = VT·ln(64), which follows the front end of "A Primary-Auxiliary Temperature Sensing Scheme for Multiple Hotspots in System-on-a-Chips" (Section III-A). The ΔVEB pair is later sampled by bootstrapped switches onto MiM hold capacitors at 100 kS/s, from a supply of 2.5 to 3.6 V.

The Rust tool `magpie` reads one typed description of a block (designs/frontend.toml), sizes it, and writes its SPICE netlist, GDS and LEF from the sized description. The blocks are signed off by `signoff`.

## Commands

On a fresh machine:

    make            # size, draw the views and run signoff on designs/frontend.toml
    make test       # every test: the tables, cargo, the guard-ring check, the bench and datasheet self-tests, signoff, then magpie compare

Other targets:

| Target | What it does |
|---|---|
| `make views` | builds the tool, writes build/views/frontend.sized.toml and draws every view from the committed designs/frontend.sized.toml |
| `make commit-views` | sizes afresh, then refreshes the committed copies under designs/, cells/ and lef/ |
| `make gmid` | builds the tool and runs `magpie gmid designs/gmid.toml --out build/gmid`, the gm/ID and PNP tables that sizing reads |
| `make guard-rings` | runs checks/guard_rings.py on the GDS of every cell that holds transistors or PNPs (`GUARDED_CELLS` in the Makefile) |
| `make signoff` | `signoff run signoff/magpie.toml` |
| `make predict` | prints the tool's predictions at the committed sizes |
| `make compare` | holds the predictions against the figures of the last signoff run (build/signoff/magpie/spec/values.csv) |
| `make mismatch-study` | 300 mismatch samples of the DC core on its schematic, outside CI (doc/dveb_core.rst) |
| `make pair-study` | the switch pair's bench after extraction at every corner, temperature and supply, outside CI (doc/boot_switch.rst) |
| `make linearity-study` | the linearity bench after extraction at its nine points, outside CI, with the cores of the machine |
| `make mc400` | 400 fixed-seed mismatch samples of the track bench on the extracted front end at tt, 27 °C, 2.5 V, and their histogram, outside CI (doc/monte_carlo.rst, doc/mc400.py) |
| `make crossings` | each block's shortest bench at the MOS and passive corners of signoff/crossings.toml, outside CI (doc/crossings.rst) |
| `make noise-sources` | the static noise bench on the extracted cells, and benches/noise_sources.sp from it |
| `make noise-repeat` | two runs of the noise bench with 900 samples each, held within 10 % of each other by benches/noise_agree.py, outside CI (doc/noise.rst) |
| `make frontend-picture` | draws doc/frontend_layout.png from the front end's GDS (doc/layout_picture.py) |
| `make datasheet RUN='...'` | the plot of the linearity sweep (doc/frontend_dveb.png, doc/dveb_plot.py) and the table of rows (doc/frontend_rows.rst, doc/row_table.py) of doc/frontend.rst, from the last signoff run, which RUN names |
| `python3 studies/boot_order.py` | the switch pair's schematic with the boot switch changed one thing at a time (doc/boot_switch.rst) |

The tool itself:

    magpie size designs/frontend.toml      # writes build/views/frontend.sized.toml and a sizing report
    magpie views designs/frontend.sized.toml   # writes build/views/{cells,gds,lef}/CELL.*
    magpie gmid designs/gmid.toml --out build/gmid [--jobs N]   # the tables, N ngspice runs at once (one per core)
    magpie predict designs/frontend.sized.toml     # predicted DC ΔVEB, swing and mismatch of the DC core
    magpie compare designs/frontend.sized.toml     # the same against signoff's figures

A description with an unknown key, a missing value, a zero or negative size, a length off the 5 nm grid, a kit other than sky130, a ring too narrow for its contacts, a mirror or core size below its rule limit, a hold capacitor under its kT/C bound or a capacitor unit narrower than capm.1 is refused with one error line and exit status 2, and no file is written. Every view is written through a temporary name, so a failed run leaves nothing half written.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: KLayout and Magic DRC, Magic extraction into netgen LVS, RC extraction, LEF, the benches on the extracted netlists over corners, rebuilt views and planted faults. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that fails is on signoff/pending. |
| Rust (cargo) | the tool, with the crates gds21, lef21, serde, toml, clap, anyhow, thiserror and rust_decimal (the decimal type of lef21) |
| ngspice, Magic, netgen, KLayout | simulation, extraction and checks, called by signoff and by our tests |
| `$PYTHON_EXE` | Python with the klayout module, for the guard-ring check and the layout picture |
| matplotlib | the plots of `make datasheet` and `make mc400` only, outside CI (`pip install matplotlib`, and `PLOT_PYTHON` names that Python) |
| SKY130 PDK | `$PDK_ROOT/sky130A` |

## The PNP array

`magpie_pnp_array` is drawn by our own unit generator from named rule constants (src/layout/rules.rs). Each unit has a 3.4 x 3.4 µm p+ emitter in its n-well base, an n+ base ring and a p+ collector ring, with the PNP marker over the whole unit, so Magic extracts it as sky130_fd_pr__pnp_05v5_W3p40L3p40. Units abut at a pitch of 6.39 µm, which keeps neighbouring bases exactly one n-well space (nwell.2a) apart. A closed, contacted p+ guard ring surrounds the whole array 1 µm outside the units.

| Port | Layer | Description |
|---|---|---|
| E1 | met3, top edge | emitter of Q1 (the centre unit) |
| E2 | met3, bottom edge | emitters of Q2 (the eight outer units), joined by a met2 loop |
| VSS | met1, left side of the guard ring | bases, collectors and guard ring |

## The bias mirror

`magpie_bias` is the 8:1 mirror of sky130_fd_pr__pfet_g5v0d10v5 fingers, drawn by our own thick-oxide MOS generator (src/layout/mos.rs) at the sized finger width and length. Each letter of the placement is one finger, and the fingers are stacked in one column in placement order, the first at the bottom. Each gate is contacted in a row above its own diffusion and the poly of neighbouring fingers stays apart, so a dummy can sit anywhere in the column. Drains face the output buses on the left and sources face the ring on the right. Every output strap runs to the outermost bus, so the A and B drains see the same wire. A closed, contacted n+ ring on VDD surrounds the fingers, and the n-well and the thick-oxide marker (hvi 75/20) both end 0.33 µm outside the ring.

| Letter | Drain | Gate | Source and body |
|---|---|---|---|
| D | VDD | VDD | VDD |
| R | IREF | IREF | VDD |
| A | IO1 | IREF | VDD |
| B | IO2 | IREF | VDD |

| Port | Layer | Description |
|---|---|---|
| VDD | met1, right side of the ring | sources, n-well, dummies and ring |
| IREF | met2, top edge | reference current in, gates and reference drains |
| IO1 | met2, top edge | drains of the A fingers, to Q1 |
| IO2 | met2, bottom edge | drains of the B fingers, to Q2 |

The three buses run the full height of the cell, so each can also be reached at the other edge.

## The DC core

`magpie_dveb_core` places the PNP array on the left and the mirror on the right, with their rings spacing_um apart and both cells centred on one line. The spacing must be at least 0.76 µm, which keeps the array's p+ ring 0.43 µm from the mirror's thick-oxide n-well (hvdifftap.20). E1 leaves the top edge of the array on met3 and turns onto IO1, and E2 leaves the bottom edge and turns onto IO2. Both routes go on to the edges of the block as ports. The netlist instantiates the two cells, whose subcircuits come from their own cell files, and signoff's LVS flattens them.

| Port | Layer | Description |
|---|---|---|
| VDD | met1, right side of the mirror's ring | supply |
| VSS | met1, left side of the array's ring | bases, collectors and guard ring |
| IREF | met2, top edge | reference current in |
| E1 | met3, top edge | emitter of Q1 and output of the A fingers |
| E2 | met3, bottom edge | emitters of Q2 and output of the B fingers |

## The MiM capacitors

`magpie_hold_cap` and `magpie_emitter_cap` are arrays of sky130_fd_pr__cap_mim_m3_1 unit plates, drawn by our own generator (src/layout/mim.rs). Every plate of one capacitor sits on one shared met3 bottom plate, exactly 0.84 µm from its neighbours (capm.2a), and the bottom plate encloses the plates by 0.14 µm (capm.3). Each column of plates carries a 1 µm met4 strap with via3 on every plate, and the straps end in a met4 band above the bottom plate. The bottom plate reaches 1 µm below the plates, which gives the bottom terminal room clear of every plate.

| Port | Layer | Description |
|---|---|---|
| TOP | met4, top edge | top plates |
| BOT | met3, bottom edge | bottom plate |

Two capacitors placed side by side need 1.2 µm between their bottom plates (capm.2b, `mim::least_distance`). That rule never applies inside one capacitor, so cutting the capm.2a constant changes the drawn gap and fails DRC. The generator takes any unit size and any number of columns and rows, and the boost capacitor of the boot switch uses it too.

`magpie size` reads the targets and the unit plate from the `[capacitors]` section and gives each capacitor the fewest units whose capacitance at the low MiM corner meets its target. The units must fill a near-square array, with at least as many columns as rows and at most twice as many. A hold capacitor under 320.9 fF is refused: that is 4kT/V_LSB² at 100 °C, with one degree of ΔVEB as the LSB, taken twice because the sampled ΔVEB is the difference of two hold nodes.

The capacitance of one plate is the kit's ca·(W + dw)·(L + dw) (models_capacitors.spice of the combined library, which signoff loads). The corner moves ca and dw together, and signoff's cap = "low" loads parameters_cap_low.spice for the ss and ff corners. The constants are read back from the kit by a cargo test, and tests/capacitance.rs holds them against one AC run of a 10 x 10 µm device in each section.

| MiM corner | ca, fF/µm² | dw, µm | One 11 x 11 µm unit |
|---|---|---|---|
| typical (parameters_cap_nom.spice) | 2.00 | 0.150 | 248.6 fF |
| low (parameters_cap_low.spice) | 1.78 | 0.055 | 217.5 fF |
| high (parameters_cap_high.spice) | 2.23 | 0.245 | 282.0 fF |

| Cell | Target | Units of 11 x 11 µm | Low corner | Typical |
|---|---|---|---|---|
| magpie_hold_cap | 5.0 pF | 6 x 4 | 5.221 pF | 5.967 pF |
| magpie_emitter_cap | 5.0 pF | 6 x 4 | 5.221 pF | 5.967 pF |

The hold target is 5 pF, twice the 2.5 pF of the first sizing, because the sampled error of the switch
pair falls with the hold capacitance (doc/boot_switch.rst).

The netlist lists one kit device per plate (`XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11`), top plate first, as Magic extracts it. Magic gives w along x and l along y, so a unit's width is drawn along x. netgen merges the parallel plates and compares their area. Both cells are extracted with parasitics = "c", because Magic's resistance extraction is not run on cells without a MOS device.

Note that Magic counts met4 over a plate as coupling to the bottom plate, about 0.1 fF/µm², which the plate itself shields in silicon. In a trial extraction, a met4 sheet over the whole array of the 4 x 3 hold capacitor then drawn put 139 fF of such coupling between TOP and BOT, so the straps are kept narrow. The extracted 6 x 4 capacitor carries 68 fF between its terminals.

## The boot switch

`magpie_boot_switch` samples one emitter: an nfet_g5v0d10v5 switch whose gate is boosted by a
cap_mim_m3_1 capacitor, the devices that move the capacitor, and its own clock logic, 49 thick-oxide
transistors in all. The circuit, its phases and its sizing are described in doc/boot_switch.rst. The
generator (src/layout/boot.rs) places every transistor in one row inside one p+ ring on VSS, the
logic pfets in an n-well on VDD and the four pfets of the boost in an n-well on CT, each well with its
own n+ ring. Each net runs on its own met2 track above the row, and the boost capacitor sits to the
right of the ring.

| Port | Layer | Description |
|---|---|---|
| E | met2 | input, the emitter |
| VH | met2 | output, the hold node |
| G | met2 | the boosted gate, a port only so that the front end can name it for its benches |
| CLK | met2 | sample clock, high = track |
| VDD, VSS | met2 | supply |

CT, CB, X, Y, YB, PG, PB, PE, PY and PYB are labelled on their tracks for the benches, as text
without pins.

## The switch pair

`magpie_switch_pair` holds two boot switches with their hold and emitter capacitors, wired as `netlist::switch_pair`. It exists to measure the sampled error of ΔVEB = VH1 − VH2 after extraction, so the right half is the mirror image of the left about the vertical centre line. The second switch and its capacitors are the first ones placed mirrored (a GDS STRANS reflection), and every wire of the left half is drawn again reflected, so E1 and E2, VH1 and VH2, and the two halves of CLK have the same lengths on the same layers. The generator is src/layout/pair.rs.

From the bottom up, the cell contains:
- the two switches, each half of `spacing_nm` (2 µm) from the centre line,
- a channel of met3 tracks, `route_width_nm` (1 µm) wide, in the order CLK, VDD, E, VSS, VH, VSS,
- the hold capacitors beside the centre line and the emitter capacitors outside them, mirrored about x so that their met4 top plate terminals face the channel.

Each port of a switch is found by its label. A via stack at the port carries it to a met4 column that rises straight to its track. The generator takes the leftmost column along the port's metal that keeps clear of the switch's own met3, met4 and capacitor plates and of the columns already taken, and stops with an error if there is none. The via2 lands on the switch's 0.32 µm met2 track with 85 nm of met2 along the track (via2.5) and 60 nm across it, which via2.4 allows down to 40 nm. Each capacitor's top plate terminal drops on met4 straight to its track, as near its switch's column as the other nets allow. The bottom plates are joined by a met4 bus over each bottom plate terminal, kept 0.3 µm from the capacitor's own met4. The two buses of a half meet in the gap between the capacitors, and a column on the centre line takes them down to the VSS tracks.

Each hold track runs between two VSS tracks out to the cell's edge. In trial extractions, VH beside E coupled 16 fF across the open switch, and VH under the emitter capacitor's terminal 6 fF. With the shields, the pair's wiring adds about 1.5 fF between E1 and VH1 to the 2.1 fF that the switch has inside.

| Port | Layer | Description |
|---|---|---|
| E1, E2 | met3, left and right edge | emitter inputs, each on its own switch and emitter capacitor |
| VH1, VH2 | met3, left and right edge | hold nodes |
| CLK | met3, both edges | sampling clock of both switches |
| VDD | met3, both edges | supply |
| VSS | met3, both edges | ground and every bottom plate |
| G1, G2 | met2, on each switch's gate track | boosted gates, labelled on a copy of the switch's own gate metal, so no wire loads them |

## The front end

`magpie_frontend` is the whole block: the DC core below the switch pair, drawn by
src/layout/frontend.rs from the committed sized description like every other cell. The core is
turned a quarter counter-clockwise, so the mirror sits above the array and the emitters leave on the
left and the right at the height of the array's centre. The core is placed with that centre on the
pair's centre line, so E1 and E2 leave at mirror-image points.

Each emitter runs on met3 out to its own side, rises on a met4 column `spacing_nm` (2 µm) outside the
pair, and enters the pair's emitter track. VDD and VSS run on met3 rails above and below the core,
fed straight from the core's supply pins at the centre line, and rise on their own columns on both
sides into the pair's tracks. Every met3 and met4 shape of the top cell has its mirror image about
the centre line, which a unit test holds. IREF leaves on met2 to the left edge.

| Port | Layer | Description |
|---|---|---|
| VDD | met3, both edges | supply, 2.5 to 3.6 V |
| VSS | met3, both edges | ground, the PNP collectors and bases |
| IREF | met2, left edge | reference current, 1 µA sunk by an external source |
| CLK | met3, both edges | sample clock, high = track, 2 µs in every 10 µs |
| VH1, VH2 | met3, left and right edge | hold voltages of Q1 and Q2 |

E1 and E2 (on the emitter routes) and G1 and G2 (on the gate metal) are labelled in the top cell as
text without pins, so a bench reaches them on the extracted block. The block is 305.9 by 137.3 µm.
The MiM capacitors sit beside the devices, not over them, so the stretch area row is not met.

## The transmission-gate sampler

`magpie_tg_sampler` is a plain transmission gate onto its own hold capacitor, sized from
designs/tg_sampler.toml (src/description/tg.rs, src/sizing/tg.rs, src/predict/tg.rs,
src/netlist/tg.rs, src/layout/tg.rs). The sizing takes the narrowest nfet and pfet pair, in fingers of
at most 5 µm, whose predicted Ron stays under 500/1.2 Ω at every corner, temperature, supply and input
from 0.4 to 0.9 V, each device with its own body bias; the hold capacitor is the fewest plates above
the kT/C bound. Its datasheet note, with the comparison against the boosted front end, is
doc/tg_sampler.rst. benches/tg_track.sp measures Ron at 0.4, 0.65 and 0.9 V at the end of track, and
benches/tg_pair.sp places two samplers on the kit PNP pair.

| Port | Description |
|---|---|
| VDD, VSS | supply, 2.5 to 3.6 V |
| CLK | high = track |
| VIN | input, 0.4 to 0.9 V |
| VH | held output |

## gm/ID and PNP tables

`magpie size` reads its device figures from tables that `magpie gmid` builds with ngspice on the kit's
combined library (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, `$PDK_ROOT` defaulting to
/opt/pdk). designs/gmid.toml holds the corners, the temperatures, and for each MOS device its widths,
lengths, VSB list, VGS sweep and the two drain voltages, and for the PNP unit its emitter-current sweep.
An unknown key, a garbled value, a grid that is not rising or evenly spaced, a kit other than sky130A or
a grid past a limit (1 000 000 points per MOS table, 1000 PNP points, a run time-out of 1 hour) is
refused with one error line and exit status 2.

There is one ngspice run per corner, temperature and MOS device, and the PNP sweep shares the run of
the smallest MOS grid. Each run has its own folder under OUT/runs/ (deck, .spiceinit, output) and one
thread (`set num_threads=1`, OMP_NUM_THREADS=1). The runs go in parallel, longest first. One DC sweep
per device steps VGS inside VSB, with two instances per W and L: one at vds_lin_v (id, gds and cgg) and
one at vds_sat_v (id, gm, gds and cgg). The PNP's emitter current is exp(v(px)), so a linear sweep of
v(px) is a logarithmic sweep of IE; base and collector go to ground through ammeters. A biased PNP in
the circuit makes every point of the MOS sweep take about 18 Newton iterations instead of 5, so a
1 mΩ resistor shorts its current source during the MOS sweep and is altered to 1e15 Ω for its own. A run fails on an
ngspice error line, a non-zero exit, a time-out, a missing vector, a point off the grid, a NaN, a device
that does not conduct at the top of its sweep, or PNP currents that do not add up. The tables are moved
into OUT only when every run has read back, the manifest last.

| Device | Widths, µm | Lengths, µm | VSB, V | VGS, V | Uses |
|---|---|---|---|---|---|
| nfet_g5v0d10v5 | 2 to 20, 13 points | 0.5, 0.6, 0.8, 1 | 0 to 1.2 by 0.15 | 0 to 4 by 0.025 | boosted switch: Ron = 1/gds_lin, cgg |
| pfet_g5v0d10v5 | 1 to 8, 12 points | 0.5, 1, 2 to 20 by 2 | 0 to 3.5 by 0.25 (VBS) | 0 to 4 by 0.025 (VSG) | mirror fingers at VSB = 0; the transmission gate's pfet |
| pnp_05v5_W3p40L3p40 | | | | | IE from 10 nA to 100 µA, 20 points per decade |

Both MOS tables use vds_lin_v = 0.01 V and vds_sat_v = 1.2 V, at tt, ss and ff and at 0, 27 and 100 °C.
Every W and L pair has a bin in the kit (a cargo test reads the bins from models_fet.spice). The kit's
model steps at a W bin edge at ss and ff (7 % in gds_sat of the nfet at W = 5 µm, ss, 0 °C), so each
edge inside the widths (3, 5, 7, 15 µm for the nfet, 3 and 7 µm for the pfet) is listed in
`w_bin_edges_um` and comes with the width one 5 nm step below it, which ends the bin below.

### Table files

Each file begins with `# Generated by magpie gmid from designs/gmid.toml; do not edit.`, then the
header that defines the grid (device, polarity, corner, temperature_c, widths_um, w_bin_edges_um,
lengths_um, vsb_v, vgs_v as start, stop and step, vds_lin_v, vds_sat_v, columns), then one line per grid
point: `W L VSB VGS id_lin gds_lin cgg_lin id_sat gm_sat gds_sat cgg_sat`, each figure at the device's own
W. pmos voltages and currents are magnitudes (VSG, VSD, VBS, ISD). A PNP table holds `IE VEB IB IC`.
OUT/manifest.txt names every table. Loading checks every line, and a garbled line, a wrong column
count, a non-finite number, a point given twice or missing, a line off the header's grid, a file cut
short or a file that the manifest names but that is missing fails with one line naming the file and line.

### Look-ups

The corner, the temperature and L must be those of a table (L to 1e-9 µm). W, VSB and VGS are
interpolated inside the grid, and a look-up outside it by any amount is an error:

* VGS and VSB: a Lagrange polynomial through the four nearest points, on the logarithm of the figure
  where all four are positive (exact for weak inversion's exponential), on the figure otherwise.
* W: the same on ln(figure/W) against 1/W, the form of the kit's binned parameters, within one bin.
* `vgs_for_current` brackets the saturation current between two VGS points, then bisects.
* PNP: VEB and IB/IC linear in ln(IE); `fit` is the least-squares line of ln(IE) against VEB over the
  table points between two currents, both included, with n = 1/(slope·kT/q) and IS = exp(intercept).

Linear interpolation in VSB and W, as first planned, was tried against ngspice and was not good enough:
up to 5 to 9 % (nfet, VSB step 0.1 V) and 60 to 110 % (pfet, VSB step 0.25 V) near threshold, and up to
126 % across W = 1 to 2 µm.

### Accuracy and time

| Figure | Value | Run |
|---|---|---|
| Table against a direct ngspice operating point, W, VSB and VGS all between grid points | id_sat, gm_sat and 1/gds_lin within 0.23 % at five points of both devices | `cargo test --release --test gmid -- --nocapture` |
| Table against ngspice at 1500 random points per device, corner and temperature (tt 27, ss 0, ff 100 °C), VGS 0.3 to 4 V | 95 % of points within 0.25 % in every figure; largest errors in the table below | a comparison script run once on 2026-12-22 and not committed, so it cannot be rerun from the project |
| Mirror region (pfet, L 6 to 20 µm, VSB = 0, VSG 1.2 to 2.2 V) and switch region (nfet, VGS 2.3 to 3.4 V, Ron and cgg) | within 0.05 % | the same |
| `make gmid`, 8 cores | 28 s wall, 178 s processor | 2026-12-22 |
| `magpie gmid` on 2 cores (`taskset -c 0,1`) | 92 s wall, 175 s processor | 2026-12-22 |
| Tables written | 27 files, about 380 MB in build/gmid; `magpie size` reads them in 0.6 s on 8 cores | |

| Largest error, tt 27 / ss 0 / ff 100 °C | id_sat | gm_sat | 1/gds_lin | gds_sat | cgg |
|---|---|---|---|---|---|
| nfet | 0.27 / 0.22 / 0.11 % | 0.25 / 0.49 / 0.15 % | 0.18 / 0.29 / 0.08 % | 2.7 / 2.7 / 2.9 % | 0.04 % |
| pfet | 0.77 / 2.9 / 0.25 % | 0.67 / 1.3 / 0.47 % | 0.46 / 0.45 / 0.13 % | 2.1 / 16 / 0.59 % | 0.07 % |

Known weak spots: the pfet model changes steeply within 25 nm above its bin edge at W = 1 µm at ss, so
between W = 1.0 and 1.25 µm at L = 2 µm and high VSG the table is off by up to 3 % in id_sat and 16 % in
gds_sat; and gds_sat of the nfet near the edge of saturation (L = 1 µm, VGS about 1.5 V) is off by up to
2.9 %.

| Corner | PNP n at 0 / 27 / 100 °C | IS at 0 / 27 / 100 °C, A |
|---|---|---|
| tt | 1.0134 / 1.0140 / 1.0157 | 4.96e-20 / 5.57e-18 / 7.53e-14 |
| ss | 1.0136 / 1.0141 / 1.0158 | 4.91e-20 / 5.52e-18 / 7.48e-14 |
| ff | 1.0133 / 1.0138 / 1.0155 | 5.02e-20 / 5.63e-18 / 7.59e-14 |

The fit is of ln(IE) against VEB between 0.125 and 8 µA (37 points), the unit currents of Q2 and Q1 at
a 1 µA reference.

## Results

| Figure | Value | Run |
|---|---|---|
| Slope of DC ΔVEB, 8 µA and 1 µA, 0 to 100 °C, after RC extraction | 0.36672 mV/°C at tt, ss and ff | `make test` (signoff run, spec rows array_slope), 2026-12-22 |
| Straight-line residual of DC ΔVEB, after RC extraction | 0.0437 to 0.0441 °C, worst at ss | the same run, row array_linearity |
| Area of magpie_pnp_array | 503.1 µm² (22.43 x 22.43 µm) | the same run |
| ΔVEB swing over 0 to 100 °C, VT·ln(64) | 35.84 mV against the published 36.3 mV (−0.46 mV, −1.3 %) | `magpie size designs/frontend.toml` |
| Mirror finger from `magpie size` | W = 1.0 µm, L = 18 µm, two fingers per unit, predicted σ of DC ΔVEB 0.425 °C | `magpie size designs/frontend.toml`, 2026-12-22 |
| Supply current of magpie_dveb_core, after RC extraction | 9.995 to 10.095 µA over tt, ss, ff, 0 to 100 °C and 2.5 to 3.6 V (limit 25 µA) | `make test` (signoff run, row core_supply_current), 2026-12-22 |
| σ of DC ΔVEB at tt, 27 °C, 2.5 V, after RC extraction | 0.366 °C over 40 fixed seeds | the same run, row core_mismatch |
| σ of DC ΔVEB on the schematic | 0.485 °C over 300 samples | `make mismatch-study`, 2026-12-22 |
| DC ΔVEB of the core, predicted against ngspice | −0.13 to −0.19 % at tt, ss and ff, 0, 27 and 100 °C (tolerance 0.5 %) | `make compare` after the same run |
| Area of magpie_bias | 998.0 µm² | the same run |
| Area of magpie_dveb_core | 2020 µm² | the same run |
| Area of magpie_hold_cap and magpie_emitter_cap, both 6 x 4 plates | 3439.4 µm² (70.48 x 48.80 µm) each | `signoff run` in `.ci/run` at 175fcb6 |
| Wiring capacitance of magpie_emitter_cap, extracted | 132.2 fF, of which 67.6 fF lies between TOP and BOT | `signoff run signoff/magpie.toml --only drc,lvs,pex,lef,rebuilt,faults`, 2026-12-22, before the hold capacitor took the same size |
| Extracted wiring capacitance of the switch pair, switches included | 116.11 fF on E1 and on E2, 99.96 fF on VH1 and on VH2 (equal to 0.01 fF), 3.61 fF between E and VH of each half | layout of 700e15c, with two switch fingers of 4.675 µm and hold capacitors of 4 x 3 plates, Cw elements of the extracted netlist summed by net with a script that is not committed; not measured again since |
| Ron of the boot switch after RC extraction, larger of the two emitters | 222.0 to 439.2 Ω over tt, ss, ff, 0 to 100 °C and 2.5 to 3.6 V, worst at ss, 100 °C, 2.5 V (limit 500 Ω) | `signoff run` in `.ci/run` at 175fcb6, row boot_ron |
| Largest gate-to-terminal voltage in the boot switch | 4.23 V at ss, 0 °C, 3.6 V (rating 5.0 V) | the same run, row boot_gate_stress |
| Ron predicted against the extracted boot switch | −5.0 to −6.7 % at all 27 points (tolerance 10 %) | `make compare` after the same run |
| Sampled ΔVEB against DC, extracted switch pair | −0.082 to −0.132 mV over the 27 points, worst at ss, 100 °C, 3.6 V (limit 0.15 mV) | `make pair-study` at 175fcb6 |
| Droop of the hold nodes over 8 µs, extracted switch pair | at most 0.016 mV (limit 0.1 mV) | the same run |
| Area of magpie_boot_switch and magpie_switch_pair | 3015 µm² and 23586 µm² | `signoff run` in `.ci/run` at 175fcb6 |
| Ron of each switch of the extracted front end, larger of the two | 250.9 to 469.1 Ω over tt, ss, ff, 0 to 100 °C and 2.5 to 3.6 V, worst at ss, 100 °C, 2.5 V (limit 500 Ω) | `signoff run` at e864f7e, row ron |
| Sampled ΔVEB against DC, extracted front end | 0.051 to 0.096 mV over the 27 points, worst at ss, 100 °C, 3.6 V (limit 0.15 mV) | the same run, row sample_error |
| Supply current of the front end, averaged over one period | 10.36 to 11.08 µA, worst at ff, 100 °C, 3.6 V (limit 25 µA) | the same run, row supply_current |
| Largest gate-to-terminal voltage in the front end | 4.29 V at tt, 0 °C, 3.6 V (rating 5.0 V) | the same run, row gate_stress |
| Droop over 8 µs, ff, 100 °C | 0.0153 to 0.0154 mV (limit 0.1 mV) | the same run, row droop |
| σ of sampled ΔVEB at tt, 27 °C, 2.5 V, extracted front end | 0.468 °C over 40 fixed seeds (limit 0.6666 °C), every seed passing (yield 1) | the same run, rows mismatch and yield |
| Turn-off margin, gate below 0.2 V to PE through VDD/2 | 8.09 to 22.9 ns, least at ff, 0 °C, 3.6 V (own limit 0.5 ns) | the same run, row fe_turnoff_margin |
| Straight-line residual of sampled ΔVEB over 0 to 100 °C, extracted front end | 0.0468 to 0.0642 °C over tt, ss, ff and 2.5 to 3.6 V, worst at ff, 3.6 V (limit 0.3 °C) | `signoff run` in `.ci/run` at 2fda11d, row linearity; `make linearity-study` gave the same figures before that commit |
| Slope of sampled ΔVEB over 0 to 100 °C, extracted front end | 0.36622 to 0.36644 mV/°C over the same nine points (window 0.3441 to 0.3727) | the same run, row slope |
| Slope with four Q2 units (pnp_four_units_slope) | 0.3058 mV/°C at tt, 3.3 V, a sixth below the 0.3663 of the block, as ln 32/ln 64 gives | the same run, faults, row fe_slope_typical |
| Area of magpie_frontend | 42004 µm² (305.92 x 137.305 µm), against the 10,000 µm² stretch row | the same run |
| One extracted track run on one core | 15.5 s with the KLU solver (tt, 27 °C, 2.5 V, 9569 wiring resistors) | `ngspice -b run.sp` in signoff's run folder of that point, 2026-12-23 |
| The same transient with and without KLU | 11.6 s and 62.5 s at ss, 100 °C, 2.5 V | a timing deck with the extracted netlist and the same clock, 12.4 µs and 10 ns maximum step, run outside signoff, 2026-12-23 |
| σ of sampled ΔVEB at tt, 27 °C, 2.5 V over 400 fixed seeds, extracted front end | 0.4265 °C (seeds 1 to 40 of it 0.4681 °C), every sample meeting every row of the track bench | `make mc400` at df99e01, 2026-12-23 (doc/monte_carlo.rst) |
| Rows at the MOS and passive crossings (tt, ss and ff against other resistor and MiM corners) | all met, least margin Ron 460.7 Ω at ss with low resistors and high MiM capacitance, 100 °C, 2.5 V | `make crossings`, 2026-12-23 (doc/crossings.rst) |
| Static ΔVEB noise at tt, 100 °C, 2.5 V, each switch a resistor of its Ron, extracted cells | 37.54 µV | `signoff sim signoff/magpie.toml noise_static --corner tt --at temp=100 --at vdd=2.5`, 2026-12-23 (doc/noise.rst) |
| Sampled ΔVEB noise, 200 samples, extracted front end | 40.52 µV (limit 179 µV), predicted 36.67 µV | `signoff sim signoff/magpie.toml noise --corner tt --at temp=100 --at vdd=2.5`, 2026-12-23 |
| Two runs of the noise bench with 900 samples each | 37.87 and 36.60 µV, 3.4 % apart (tolerance 10 %) | `make noise-repeat`, 2026-12-23 (doc/noise.rst) |
| Static and sampled ΔVEB noise of two TG samplers on the PNP pair | 115.63 µV and 106.82 µV (800 samples), predicted 113.0 µV | the benches tg_noise_static and tg_noise at the same point, 2026-12-23 |
| Time to write the SPICE, GDS and LEF of the front end's eight cells | 112 ms per run | `time (for i in $(seq 20); do target/release/magpie views designs/frontend.sized.toml --out /tmp/vt; done)`, 2.234 s for 20 runs on one core of this machine, 2026-12-23 |

The swing is only compared with the paper. Nothing in the tool is fitted to it.

## Checks of our own

### Guard-ring check

`checks/guard_rings.py` reads the GDS of a block and checks that every group of devices sits inside a closed tap ring with contacts. It runs as a KLayout Python script:

    $PYTHON_EXE checks/guard_rings.py build/views/gds/magpie_pnp_array.gds [--top CELL]

A substrate PNP unit is an n-well island inside the PNP marker 82/44 with a p+ emitter in it. Units are counted by n-well islands, because the markers and collector rings of abutting units merge. A MOSFET is a gate (poly and diff) inside hvi 75/20, a pfet inside n-well and an nfet outside it. Footprints that touch or lie within the cluster distance form one group (2.0 µm for PNP units, 3.0 µm for MOS devices). A group of pfets alone needs an n+ ring, and every other group needs a p+ ring.

A ring counts for a group when the tap of the right kind, with the group's own footprint removed, forms a closed polygon whose hole contains the whole group, and each of its four sides carries at least one licon covered by li. Removing the footprint first keeps the units' own collector rings from counting, even where the outer ring touches them. A gap of one 5 nm grid step opens a ring.

The check prints one line per group and "guard ring missing" for a group without a ring.

| Exit status | Meaning |
|---|---|
| 0 | every group has its ring |
| 1 | at least one group has no ring that counts |
| 2 | the check could not run, or found a device that it cannot place in a group (missing, empty or garbled GDS, no devices, a gate outside hvi, an NPN marker, a PNP marker without an n-well island) |

Its self-test cases are drawn at test time by tests/cases/guard_rings/make_cases.py, and `make guard-ring-tests` runs them together with the check on the built array, mirror and core.

### LEF read by OpenROAD

checks/lef_read.py reads every committed LEF with OpenROAD after the kit's technology LEF
(sky130_fd_sc_hd__nom.tlef) and fails on any error or ODB warning of the reader and on a macro that the
database does not hold afterwards (`make lef-read`). lef21 0.2.0 ends the MACRO line with a semicolon,
which the LEF grammar does not have, so src/views.rs writes that line again without it, and a unit test
fails once lef21 writes it right. CLK, IREF and VIN pins are INPUT, VH pins OUTPUT, VDD and VSS
INOUT with USE POWER and GROUND. The self-test (tests/lef/test_lef_read.py) refuses the MACRO line with
a semicolon, an END line of another macro, one bad file among good ones and missing files.

### DC bench of the PNP array

benches/array_dc.sp drives `magpie_pnp_array` with ideal current sources, 8 µA into E1 and 1 µA into E2. One `dc temp` analysis steps the temperature from 0 to 100 °C in 25 °C steps, and a least-squares line is fitted to ΔVEB = V(E1) − V(E2).

| Figure | Meaning | Unit |
|---|---|---|
| `slope_mv_per_degc` | slope of the fitted line | mV/°C |
| `residual_degc` | largest deviation of ΔVEB from the line, divided by the slope | °C |
| `dveb25_mv` | ΔVEB at 25 °C | mV |

A failed step prints an error line and no figures, and signoff voids the run. This covers an ngspice error, a missing vector, a NaN and an emitter outside 0.2 to 1.2 V (ngspice solves a floating emitter to near 0 V without an error). The self-test (`make bench-tests`) runs the bench on stand-in cells with closed-form answers, on failed and garbled decks, and once on nine kit units at tt, where the sweep is compared with separate `.temp` runs.

### DC bench of the core

benches/core_dc.sp drives `magpie_dveb_core` from `{vdd}` and an ideal 1 µA sink on IREF and reads one operating point.

| Figure | Meaning | Unit |
|---|---|---|
| `idd_ua` | current drawn from VDD, reference branch included | µA |
| `dc_dveb_mv` | V(E1) − V(E2) | mV |
| `dveb_degc` | ΔVEB divided by (k/q)·ln 64 = 0.358384 mV | °C |

A run with an emitter outside 0.2 to 1.2 V or IREF not between the rails prints an error line and no figures, because a dead mirror would otherwise meet the supply-current row. The self-test runs it on stand-ins with hand-worked answers (13.0 µA, 25.1 µA just past the row, ΔVEB of both signs), on a dead mirror, an open reference and garbled decks, and once on the kit at tt.

### Bench of the boot switch

benches/boot_track.sp places two `magpie_boot_switch` instances on stiff copies (voltage-controlled
sources) of the kit PNPs' emitters at 8 µA and 1 µA, with 4 pF on each hold node. CLK starts in
track, holds 8 µs so that the boost capacitors charge, and tracks again from 9 µs. A 10 µA test
current is drawn from each hold node from 10 µs, and Ron is the change of V(E) − V(VH) over it.

| Figure | Meaning | Unit |
|---|---|---|
| `ron1_ohm`, `ron2_ohm` | Ron of the switch on Q1's and on Q2's emitter | Ω |
| `ron_ohm` | the larger of the two | Ω |
| `gate_stress_v` | largest gate-to-terminal voltage over the run of every device whose nodes leave the rails, on both switches, and at least VDD | V |

Every probed inner net enters the figures, so a switch without one of them leaves the figures unset
and the run void. The self-test (tests/benches/test_boot_track.py) runs the bench on stand-in switches
whose resistance and gate voltage rise or fall with the input, so that either switch is the larger,
on a gate just past 5.0 V, and on a switch without a probed net.

### Bench of the switch pair

benches/pair_track.sp drives `magpie_switch_pair` from the kit PNPs at 8 µA (one unit) and 1 µA
(eight units). CLK starts in track, so the operating point gives the DC emitters with both switches
on. The sample of the second track is taken at 11 µs and read 200 ns later, after the turn-off
sequence has settled at every corner. The maximum step is 0.5 ns throughout.

| Figure | Meaning | Unit |
|---|---|---|
| `dc_dveb_mv` | V(E1) − V(E2) at the operating point | mV |
| `dveb_error_signed_mv` | V(VH1) − V(VH2) at 11.2 µs minus the DC value | mV |
| `dveb_error_mv` | its magnitude | mV |
| `droop_mv` | larger change of the two hold voltages from 11.2 µs to 18.995 µs, scaled to 8 µs | mV |

The self-test (tests/benches/test_pair_track.py) runs stand-in pairs with ideal switches that sample
one channel 0.151 mV high, in both orders, and that leak 12.75 pA from one hold node, in both orders.
It also runs the two review decks of DR-1 at four points and the convergence cases of DR-2.

### Track bench of the front end

benches/track.sp drives `magpie_frontend` from `{vdd}`, an ideal 1 µA sink on IREF and a clock
that tracks for 2 µs in every 10 µs with 5 ns edges. The run starts in hold, so the operating point
gives the DC emitters with both switches off, and the hold nodes are started at 0.65 V by `.ic`. The
first track (0.1 to 2.1 µs) resets them and carries the Ron test, and the second (10.1 to 12.1 µs) is
sampled. The transient ends at 12.4 µs with a maximum step of 10 ns.

Ron is measured with a 10 µA source from each inner emitter net (`xdut.e1`, `xdut.e2`) to its own
hold node, between 1.2 and 1.6 µs. The current returns through the switch alone, so the emitter bias
does not move, and Ron is the change of V(VH) − V(E) across it.

| Figure | Meaning | Unit |
|---|---|---|
| `dc_dveb_mv` | V(E1) − V(E2) at the operating point | mV |
| `dveb_mv` | V(VH1) − V(VH2) 200 ns after the second track | mV |
| `dveb_error_signed_mv`, `dveb_error_mv` | sampled minus DC ΔVEB, and its magnitude | mV |
| `dveb_degc` | sampled ΔVEB divided by 0.358384 mV | °C |
| `ron1_ohm`, `ron2_ohm`, `ron_ohm` | Ron of each switch, and the larger | Ω |
| `ron_gate1_v`, `ron_emitter1_v`, `ron_hold1_v` (and 2) | gate, emitter and hold voltage at the Ron reading | V |
| `droop_mv` | larger change of the two hold voltages from 2.3 to 10.095 µs, scaled to 8 µs | mV |
| `idd_ua` | supply current averaged from 2.1 to 12.1 µs, reference branch included | µA |
| `gate_stress_v` | largest gate-to-terminal voltage of the switch devices on both switches, at least VDD | V |
| `turnoff_margin_ns` | time from G below 0.2 V to PE falling through VDD/2 at the end of the second track, smaller of the two | ns |
| `pass` | 1 where every row of this bench is met (margin at least 0.5 ns) | |

A run with an emitter outside 0.2 to 1.2 V, IREF outside the rails, a probed net missing or a failed
measure prints an error line and no figures. The self-test (tests/benches/test_track.py) runs a
stand-in front end of ideal parts whose figures are set by parameters, with each figure taken from
either switch, just past and just inside each limit, and on void and garbled decks. It also runs the
DR-1 review decks as front ends at four points, the convergence case on the review deck and on the
schematic, and holds Ron on the schematic against a direct operating point of the switch fingers.

### Linearity bench of the front end

benches/linearity.sp runs the track bench's clock, start and sampling instant at 0, 25, 50, 75 and
100 °C, one transient each inside one ngspice process (`option temp`). Each temperature's DC and
sampled ΔVEB is kept in the constants plot, and a least-squares line is fitted to the five sampled
values. A thermometer (a B-source of `temper`) reads the temperature of each run.

| Figure | Meaning | Unit |
|---|---|---|
| `slope_mv_per_degc` | slope of the line through the sampled ΔVEB | mV/°C |
| `residual_degc` | largest deviation of a sampled value from the line, divided by the slope | °C |
| `dveb0_mv` to `dveb100_mv` | sampled ΔVEB at each temperature | mV |
| `dc_dveb0_mv` to `dc_dveb100_mv` | V(E1) − V(E2) at the operating point of each temperature | mV |

A run in which an emitter leaves 0.2 to 1.2 V, IREF leaves the rails, a probed net or measure fails
or a transient does not run at its temperature prints an error line and no figures. The self-test
(tests/benches/test_linearity.py) runs a stand-in front end whose ΔVEB is a cubic in temperature,
with the slope and residual in closed form, the largest deviation at either end, residuals just past
and inside 0.3 °C, slopes just outside and inside each edge of the window, a sampled offset at 100 °C
only, and void and garbled runs, among them a sweep whose temperature does not follow `option temp`.
On the schematic it halves the step (DR-2) and holds the 0 and 100 °C figures against separate track
runs at `.temp 0` and `.temp 100`: the DC ΔVEB agrees to the last printed digit and the sampled ΔVEB
within 1 µV, the track bench's Ron test current being the difference.

### Noise benches

benches/noise_static.sp runs .noise on the front end with each switch a resistor of its Ron and
prints the integrated noise of each hold node, of its switch and of ΔVEB from 2 kHz to 10 GHz, each
emitter's time constant and the amplitudes of the trnoise sources that stand for each part
(benches/noise_sources.py writes them to benches/noise_sources.sp). benches/noise.sp runs the
extracted front end under those sources for 202 periods of 3.7 µs and prints the RMS of 200 held
values. benches/tg_noise_static.sp and benches/tg_noise.sp do the same for two TG samplers on the PNP
pair, the sampled bench with 800 held values. The design of the study and its figures are in doc/noise.rst.

| Figure | Meaning | Unit |
|---|---|---|
| `static_noise_uv`, `static_hold1_uv`, `static_hold2_uv` | .noise of ΔVEB and of each hold node | µV |
| `static_switch1_uv`, `static_switch2_uv` | the part of each switch resistor | µV |
| `source_switch1_na`, `source_emitter1_na` (and 2) | trnoise amplitudes on each emitter | nA |
| `source_step_ns`, `emitter1_tau_ns`, `emitter2_tau_ns` | the sources' step and each emitter's time constant | ns |
| `dveb_noise_uv`, `hold1_noise_uv`, `hold2_noise_uv` | RMS of the held ΔVEB and of each node about its mean | µV |
| `noise_samples` | number of held values | |

The TG benches print the same figures with `tg_` in front of the noise figures. A sampled run is
void when a held value is missing, a hold node does not track its emitter, or a source's current
misses √(2/3) of its amplitude by more than 15 %. The self-tests (tests/benches/test_noise.py,
tests/benches/test_tg_noise.py) hold stand-ins of ideal parts to kT/C, drive each channel alone,
void failed and garbled runs, and check the committed sources against .noise on the schematic.

### Datasheet scripts

doc/row_table.py turns signoff's spec/table.md into the RST table of doc/frontend.rst with the margin
of each row (limit over figure for a ceiling, figure over limit for a floor, the smaller for a
window). doc/dveb_plot.py plots the linearity sweep from spec/values.csv and refuses a sweep whose
largest deviation from its line differs from the residual that the bench printed by more than
0.001 °C. Both exit with status 2 on a missing or garbled input and write through a temporary name.
Their tests are tests/datasheet/test_datasheet.py (`make datasheet-tests`).

### Predictions

`magpie compare` predicts at the sizes of the committed sized description, never sizing afresh, and holds each figure against the row that records it. A figure outside its tolerance must stand on signoff/pending as a `predict:` row. The command exits with status 2 on an unlisted miss, on a listed row that agrees again and on a missing or garbled figure.

| Prediction | Row | Tolerance |
|---|---|---|
| DC ΔVEB of the core at 0, 27 and 100 °C, each corner | core_dveb | 0.5 % |
| ΔVEB swing over 0 to 100 °C, each corner | core_dveb | 1 % |
| σ of DC ΔVEB at tt, 27 °C, 2.5 V | core_mismatch | 25 % (our own, 2.2 standard deviations of a 40-sample σ) |
| Ron of the boot switch, larger of the two emitters, at every corner, temperature and supply | boot_ron | 10 % |
| Ron of each switch of the front end at its own emitter, every corner, temperature and supply | fe_ron1, fe_ron2 | 10 % |
| Sampled ΔVEB of the front end, every point | fe_dveb | 0.5 % |
| ΔVEB swing of the linearity sweep, 0 to 100 °C | fe_sweep_dveb_0c, fe_sweep_dveb_100c | 1 % |
| Ron of the TG sampler, largest over the bench's inputs, every point | tg_ron | 10 % |
| DC and sampled ΔVEB of two TG samplers on the PNP pair, tt, ss and ff at 27 °C, 2.5 V | tg_dc_dveb, tg_dveb | 0.5 % |
| Sampled ΔVEB noise of the front end at tt, 100 °C, 2.5 V | fe_static_noise, noise | 20 % (four standard deviations of a 200-sample RMS) |
| Sampled ΔVEB noise of two TG samplers on the PNP pair, the same point | tg_static_noise, tg_sampled_noise | 20 % |

Before it predicts, `magpie compare` draws the block's netlists from the sized description and refuses
to go on when those in build/views/cells differ from them. With `--schematic` it runs each row's bench
itself on the schematic cells with ngspice, at the points that `--corner`, `--temp` and `--vdd` leave,
with the kit's model files of each corner as the signoff configuration names them
(`make compare-tg-schematic`).

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| guard_ring_removed | the generator skips the array's outer ring | the guard-ring check, "guard ring missing" |
| pnp_four_units_lvs | the layout draws four Q2 units, the schematic keeps eight | lvs |
| committed_view_edited | a hand edit of the committed netlist | rebuilt |
| mim_spacing_cut | CAPM_SPACE cut from 0.84 to 0.7 µm, below capm.2a | drc (capm.2a) |
| boot_cap_shrunk | the boost capacitor in the committed sized description cut from 2 x 2 plates of 11 µm to one plate of 6 µm | boot_ron_low_supply (ss, 100 °C, 2.5 V), Ron past 500 Ω |
| hold_nodes_shorted | a met2 strap below the block joins VH1 and VH2 in the layout only | lvs, "the ports VH1 and VH2 are shorted" |
| pnp_four_units_slope | the committed sized description places four Q2 units, so both views agree and LVS matches | fe_slope_typical (tt, 3.3 V), the window of slope, 0.3058 mV/°C |
| ron_prediction_doubled | the tool's Ron prediction of the TG doubled, so `make views` sizes the gate afresh to about twice the width while the views keep the committed sizes | `make compare-tg-schematic`, "misses: predicted" for tg_ron at tt, ss and ff, 27 °C, 2.5 V |
| hold_nodes_shorted_both | the same strap with a met3 resistor of 1 x 1.5 µm in it, which the netlist lists too, so LVS matches | fe_sample_error_typical (tt, 27 °C, 2.5 V), the limit of sample_error; not caught in signoff, because Magic's resistance extraction crashes on the patched block (signoff/pending), so `make schematic-faults` runs the row on the patched schematic, where it reads 109.2 mV |

Every fault is rebuilt in signoff's copy with `make views`.

## Open items

signoff/pending lists every row of the specification that is not met yet and every part of the work that is not built yet. CI prints it on every run.
