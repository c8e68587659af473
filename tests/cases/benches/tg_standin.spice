* Sampler stand-in of ideal parts whose Ron follows the input and whose offset depends on its side
* The gate is an ideal switch on CLK in series with a resistance that runs piecewise linearly through
* ron_low, ron_mid and ron_high at VIN = 0.4, 0.65 and 0.9 V. An offset source sits in series with it,
* offset_above for inputs above 0.645 V and offset_below for the rest.

* GATE
.param ron_low=200 ron_mid=300 ron_high=400

* OFFSET
.param offset_above=0 offset_below=0

.subckt magpie_tg_sampler VDD VSS CLK VIN VH
Boffset O VIN v = {offset_above}*(v(VIN) > 0.645) + {offset_below}*(v(VIN) <= 0.645)
Sgate O S CLK VSS closed
.model closed sw vt=1.2 vh=0.1 ron=1m roff=1e15
Bron S VH i = v(S, VH) / pwl(v(VIN), 0.4, {ron_low}, 0.65, {ron_mid}, 0.9, {ron_high})
Chold VH VSS 0.44p
.ends magpie_tg_sampler
