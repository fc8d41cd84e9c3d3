regulator start-up from reg_en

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
ven en_src 0 pwl 0 0 20n 0 20.1n {vdd}
ren en_src reg_en 1k

* TAP
etap0 tap0_src 0 vdd 0 {tap-2*floor(tap/2)}
etap1 tap1_src 0 vdd 0 {floor(tap/2)-2*floor(tap/4)}
etap2 tap2_src 0 vdd 0 {floor(tap/4)}
rtap0 tap0_src tap0 1k
rtap1 tap1_src tap1 1k
rtap2 tap2_src tap2 1k
xdec vdd 0 tap0 tap1 tap2 t1 t2 t3 t4 t5 t6 t7 tapdec

* REGULATOR AND RING
* The ring is a resistor at its average current and its switched capacitance.
xreg vdd 0 reg_en vref ibias t1 t2 t3 t4 t5 t6 t7 rail regulator
rring rail 0 {(1+0.05*tap)/iload}
cring rail 0 {iload/((1+0.05*tap)*200e6)}

.control
save v(rail) v(reg_en)
tran 1n 3u
let half = 0.5*maximum(v(reg_en))
let t_enable = -1
let rail_final = -1
let rail_peak = -1
let t_low = -1
let t_high = -1
meas tran t_enable when v(reg_en)=$&half rise=1
meas tran rail_final avg v(rail) from=2.5u to=3u
meas tran rail_peak max v(rail)
let band_high = 1.005*rail_final
let band_low = 0.995*rail_final
meas tran t_low when v(rail)=$&band_low cross=last
let t_settle = t_low
if rail_peak > band_high
  meas tran t_high when v(rail)=$&band_high cross=last
  let t_settle = maximum(t_low, t_high)
end
if t_enable < 0 | rail_final < 0 | rail_peak < 0 | t_low < 0 | (rail_peak > band_high & t_high < 0)
  echo error: a measure failed
  quit 1
end
let settle_us = 1e6*(t_settle - t_enable)
echo rail_final $&rail_final rail_peak $&rail_peak settle_us $&settle_us
.endc

.end
