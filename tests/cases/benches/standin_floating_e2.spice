.subckt magpie_pnp_array E1 E2 VSS
Bemitter E1 VSS V = 0.7 - 2e-3*temper
.ends magpie_pnp_array
