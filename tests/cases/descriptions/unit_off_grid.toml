[block]
name = "magpie_frontend"
kit = "sky130"

[requirements]
supply_min_v = 2.5
supply_max_v = 3.6
temp_min_c = 0.0
temp_max_c = 100.0
sample_rate_hz = 100000.0
published_swing_mv = 36.3 # Primary-Auxiliary Temperature Sensing Scheme, Section III-A

# PNP ARRAY
[pnp]
cell = "magpie_pnp_array"
device = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
q1_units = 1
q2_units = 8
current_ratio = 8 # mirror, 8 I into Q1
ring_gap_um = 1.0
ring_width_um = 0.505
route_width_um = 1.0

# BIAS MIRROR
[bias]
cell = "magpie_bias"
device = "sky130_fd_pr__pfet_g5v0d10v5"
reference_current_ua = 1.0
fingers_per_unit = 2
dummies_per_end = 1
sigma_budget_degc = 0.5 # whole front end, so 3 sigma stays under the 2.0 degC row
switch_path_degc = 0.2  # kept for the Vt mismatch of the switches and their boost devices
iref_compliance_v = 0.5
ring_gap_um = 0.5
ring_width_um = 0.505
route_width_um = 0.5

# DC CORE
[core]
cell = "magpie_dveb_core"
spacing_um = 2.0
route_width_um = 1.0

# CAPACITORS
# cap_mim_m3_1 unit plates, sized to meet each target at the low MiM corner
[capacitors]
hold_pf = 2.5    # on each hold node
emitter_pf = 5.0 # on each emitter, equal on both
unit_width_um = 11.0
unit_length_um = 11.002
hold_cell = "magpie_hold_cap"
emitter_cell = "magpie_emitter_cap"

# BOOT SWITCH
[boot]
cell = "magpie_boot_switch"
ron_max_ohm = 500.0
ron_margin = 1.2
boost_min_fraction = 0.95
switch_length_um = 0.5
switch_finger_max_um = 6.0
boost_unit_um = 11.0
gate_parasitic_ff = 10.0
top_parasitic_ff = 30.0
route_ohm = 0.0
ring_gap_um = 0.5
ring_width_um = 0.505

[boot.devices]
logic_nfet = { width_um = 1.0, length_um = 0.5 }
logic_pfet = { width_um = 2.0, length_um = 0.5 }
nand_pfet = { width_um = 1.0, length_um = 0.5 }
delay_nfet = { width_um = 0.42, length_um = 4.0 }
delay_pfet = { width_um = 0.42, length_um = 4.0 }
bottom_to_emitter = { width_um = 2.0, length_um = 0.5 }
bottom_to_ground = { width_um = 2.0, length_um = 0.5 }
top_charge = { width_um = 1.0, length_um = 1.0 }
top_to_gate = { width_um = 1.0, length_um = 0.5 }
gate_to_ground = { width_um = 2.0, length_um = 0.5 }
shifter_pfet = { width_um = 0.42, length_um = 0.5 }
shifter_nfet = { width_um = 0.84, length_um = 0.5 }

# SWITCH PAIR
[pair]
cell = "magpie_switch_pair"
spacing_um = 2.0
route_width_um = 1.0

# WHOLE BLOCK
[frontend]
spacing_um = 2.0
route_width_um = 1.0
