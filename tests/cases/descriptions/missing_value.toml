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
ring_width_um = 0.505
route_width_um = 1.0
