# A width under the kit's smallest nfet bin (0.42 um): ngspice finds no model and the build fails.
kit = "sky130A"
corners = ["tt"]
temperatures_c = [27.0]
spice_options = "reltol=1e-5"
run_timeout_s = 300.0

[[mos]]
device = "sky130_fd_pr__nfet_g5v0d10v5"
polarity = "nmos"
widths_um = [0.3, 0.4]
w_bin_edges_um = []
lengths_um = [0.5]
vsb_v = [0.0, 0.2, 0.4]
vgs_v = { start = 0.0, stop = 3.6, step = 0.025 }
vds_lin_v = 0.01
vds_sat_v = 1.2

[[mos]]
device = "sky130_fd_pr__pfet_g5v0d10v5"
polarity = "pmos"
widths_um = [2.0, 3.0]
w_bin_edges_um = []
lengths_um = [20.0]
vsb_v = [0.0, 0.25, 0.5, 0.75]
vgs_v = { start = 0.0, stop = 3.6, step = 0.025 }
vds_lin_v = 0.01
vds_sat_v = 1.2

[pnp]
device = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
ie_start_a = 1e-8
ie_stop_a = 1e-4
points_per_decade = 10
fit_ie_a = [0.125e-6, 8e-6]
