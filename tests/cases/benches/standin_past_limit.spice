.subckt magpie_pnp_array E1 E2 VSS
Vbase E2 VSS 0.6
Bdveb E1 E2 V = 0.1 + 0.36e-3*temper + 8.928e-8*(temper-50)*(temper-50)
.ends magpie_pnp_array
