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
unit_length_um = 11.0
hold_cell = "magpie_hold_cap"
emitter_cell = "magpie_emitter_cap"
