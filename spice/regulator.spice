.include ota5t.spice
.include divider.spice

.subckt regulator vdd vss reg_en vref ibias t1 t2 t3 t4 t5 t6 t7 rail

* BIAS
xb1 ibias ibias bfoot vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the tail for a 1:1 mirror
xb2 bfoot vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the tail's enable switch

* ENABLE
xei en_b reg_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
xep en_b reg_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* ERROR AMPLIFIER AND DIVIDER
xota vdd vss fb vref pg ibias reg_en ota5t
xdiv rail fb vss t1 t2 t3 t4 t5 t6 t7 divider

* PASS DEVICE
* The pfet_01v8 threshold is near 1.0 V at slow_cold, so the width is set by
* the OTA's lowest output (about 0.55 V) rather than by dropout.
xpass rail pg vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=223.2 ps=233.2 $ 600 uA at pg 0.56 V, Vdsat 0.12 V against 0.27 V at slow_cold

* COMPENSATION
xcc pg mil sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1.0 pF, crossover 2.9 to 4.2 MHz, below the fb pole of the large input pair
xrz mil rail vss sky130_fd_pr__res_high_po_0p35 l=7.07 $ 8 kOhm, Miller zero near 20 MHz in the left half plane

* DECOUPLING
xd1 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest drawn unit, 1.8 pF
xd2 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ six units give 10.9 pF
xd3 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xd4 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xd5 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xd6 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SHUTDOWN
xoff pg reg_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pass gate at vdd, small to keep pg light
xgnd rail en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the decoupling in under 100 ns

.ends regulator
