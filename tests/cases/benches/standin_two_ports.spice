.subckt magpie_pnp_array E1 VSS
Vbase E1 VSS 0.6
.ends magpie_pnp_array
