regulator loop gain with the ring as a current and a capacitance

.lib benches/blocks/corners.lib typical
.temp 27
.param vdd=1.8 vref=0.9 ibias=5e-6 tap=0 iload=250e-6 cring=1.04p

.include spice/regulator.spice
.include spice/tapdec.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vref vref_src 0 dc {vref} ac 1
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

* REGULATOR AND RING
xreg vdd 0 reg_en vref ibias t1 t2 t3 t4 t5 t6 t7 rail regulator
iload rail 0 {iload}
cring rail 0 {cring}

.control
ac dec 40 1k 1g
let loop = v(xreg.fb)/(v(vref)-v(xreg.fb))
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
let dc_gain_db = -1e30
let ugf_hz = -1e30
let phase_ugf = -1e30
meas ac dc_gain_db find gain_db at=1k
meas ac ugf_hz when gain_db=0 cross=1
meas ac phase_ugf find phase_deg when gain_db=0 cross=1
if dc_gain_db < 0 | ugf_hz < 0 | phase_ugf < -720
  echo error: a measure failed
  quit 1
end
let ugf_mhz = ugf_hz/1e6
let pm = 180 + phase_ugf
echo dc_gain_db $&dc_gain_db ugf_mhz $&ugf_mhz pm_deg $&pm
.endc

.end
