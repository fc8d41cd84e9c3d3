regulator line regulation from 1.62 to 1.98 V

.lib benches/blocks/corners.lib typical
.temp 27
.param vdd=1.8 vref=0.9 ibias=5e-6 tap=0 iload=250e-6

.include spice/regulator.spice
.include spice/tapdec.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 1p
ibias vdd ibias {ibias}
rbias ibias 0 10meg
cbias ibias 0 1p
een en_src 0 vdd 0 1
ren en_src reg_en 1k

* TAP
etap0 tap0_src 0 vdd 0 {tap-2*floor(tap/2)}
etap1 tap1_src 0 vdd 0 {floor(tap/2)-2*floor(tap/4)}
etap2 tap2_src 0 vdd 0 {floor(tap/4)}
rtap0 tap0_src tap0 1k
rtap1 tap1_src tap1 1k
rtap2 tap2_src tap2 1k
xdec vdd 0 tap0 tap1 tap2 t1 t2 t3 t4 t5 t6 t7 tapdec

* REGULATOR AND LOAD
xreg vdd 0 reg_en vref ibias t1 t2 t3 t4 t5 t6 t7 rail regulator
iload rail 0 {iload}

.control
dc vdd 1.62 1.98 0.01
let rail_low = -1
let rail_high = -1
let rail_max = -1
let rail_min = -1
meas dc rail_low find v(rail) at=1.62
meas dc rail_high find v(rail) at=1.98
meas dc rail_max max v(rail)
meas dc rail_min min v(rail)
if rail_low < 0 | rail_high < 0 | rail_max < 0 | rail_min < 0
  echo error: a measure failed
  quit 1
end
let shift_mv = 1000*(rail_max - rail_min)
echo rail_low $&rail_low rail_high $&rail_high shift_mv $&shift_mv
.endc

.end
