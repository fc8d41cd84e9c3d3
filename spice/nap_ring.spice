.include nap_core.spice
.include regulator.spice
.include tapdec.spice
.include clkbuf.spice
.include nap_ctrl.spice

.subckt nap_ring vdd vss en por_n tap0 tap1 tap2 c0 c1 c2 c3 f0 f1 f2 f3 vref ibias clk ready
xdec vdd vss tap0 tap1 tap2 t1 t2 t3 t4 t5 t6 t7 tapdec
xreg vdd vss reg_en vref ibias t1 t2 t3 t4 t5 t6 t7 rail regulator
xcore vdd vss rail reg_en c0 c1 c2 c3 f0 f1 f2 f3 clk_ls nap_core
xctrl vdd vss en por_n clk_ls reg_en gclk ready nap_ctrl
xbuf vdd vss gclk por_n clk clkbuf

* WIRE ESTIMATES BETWEEN BLOCKS
cwr rail vss 20f   $ wire estimate, regulator to ring
cwo clk_ls vss 5f   $ wire estimate, core to nap_ctrl
cwg gclk vss 5f   $ wire estimate, nap_ctrl to clkbuf
.ends nap_ring
