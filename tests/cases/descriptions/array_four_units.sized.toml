[block]
name = "magpie_frontend"
kit = "sky130"

[pnp_array]
cell = "magpie_pnp_array"
device = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
placement = ["020", "212", "020"] # four Q2 units, so the placements give 32
density_ratio = 64.0
ring_gap_nm = 1000
ring_width_nm = 505
route_width_nm = 1000

[bias]
cell = "magpie_bias"
device = "sky130_fd_pr__pfet_g5v0d10v5"
reference_current_ua = 1.0
finger_width_nm = 1000
finger_length_nm = 18000
placement = "DAAAAAAAABRRBAAAAAAAAD"
ring_gap_nm = 500
ring_width_nm = 505
route_width_nm = 500

[core]
cell = "magpie_dveb_core"
spacing_nm = 2000
route_width_nm = 1000

[hold_cap]
cell = "magpie_hold_cap"
unit_width_nm = 11000
unit_length_nm = 11000
columns = 6
rows = 4

[emitter_cap]
cell = "magpie_emitter_cap"
unit_width_nm = 11000
unit_length_nm = 11000
columns = 6
rows = 4

[boot]
cell = "magpie_boot_switch"
nfet = "sky130_fd_pr__nfet_g5v0d10v5"
pfet = "sky130_fd_pr__pfet_g5v0d10v5"
switch_finger_width_nm = 2180
switch_fingers = 5
switch_length_nm = 500
gate_parasitic_ff = 25.0
top_parasitic_ff = 10.0
route_ohm = 41.0
ring_gap_nm = 500
ring_width_nm = 505

[boot.boost_cap]
unit_width_nm = 11000
unit_length_nm = 11000
columns = 2
rows = 2

[boot.devices.logic_nfet]
width_nm = 1000
length_nm = 500

[boot.devices.logic_pfet]
width_nm = 2000
length_nm = 500

[boot.devices.nand_pfet]
width_nm = 1000
length_nm = 500

[boot.devices.delay_nfet]
width_nm = 420
length_nm = 4000

[boot.devices.delay_pfet]
width_nm = 420
length_nm = 4000

[boot.devices.bottom_to_emitter]
width_nm = 2000
length_nm = 500

[boot.devices.bottom_to_ground]
width_nm = 2000
length_nm = 500

[boot.devices.top_charge]
width_nm = 1000
length_nm = 1000

[boot.devices.top_to_gate]
width_nm = 1000
length_nm = 500

[boot.devices.gate_to_ground]
width_nm = 2000
length_nm = 500

[boot.devices.shifter_pfet]
width_nm = 420
length_nm = 500

[boot.devices.shifter_nfet]
width_nm = 840
length_nm = 500

[pair]
cell = "magpie_switch_pair"
spacing_nm = 2000
route_width_nm = 1000

[frontend]
spacing_nm = 2000
route_width_nm = 1000
