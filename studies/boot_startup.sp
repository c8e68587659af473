* boot_startup: the boot switch's schematic from power-up with CLK low, ff, 100 C, VDD ramped to 3.6 V
* Run from the project's root after make views: ngspice -b studies/boot_startup.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.option reltol=1e-5
.temp 100
.include build/views/cells/magpie_boot_switch.spice

vdd vdd 0 pwl(0 0 10u 3.6)
vss vss 0 0
vclk clk 0 0
i1 vdd e 8u
xq1 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
xdut e vh clk vdd vss magpie_boot_switch
ch vh 0 4p

.control
set num_threads=1
tran 1n 20u 0 5n
meas tran g_most max v(xdut.g)
meas tran ct_end find v(xdut.ct) at=20u
meas tran x_end find v(xdut.x) at=20u
meas tran yb_end find v(xdut.yb) at=20u
meas tran cb_end find v(xdut.cb) at=20u
meas tran y_end find v(xdut.y) at=20u
.endc
.end
