.include otasym.spice
.include divider.spice

.subckt regulator vdd vss reg_en vref ibias t1 t2 t3 t4 t5 t6 t7 rail

* BIAS
xb1 ibias ibias bfoot vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the tail for a 1:1 mirror
xb2 bfoot vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the tail's enable switch

* ENABLE
xei en_b reg_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives three gates
xep en_b reg_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* SOFT START
* The reference reaches the amplifier through 25 kOhm and 2 pF, emptied while
* disabled, so the rail rises with it and the loop never slews.
xrs vref vs vss sky130_fd_pr__res_high_po_0p35 l=24.2 $ 25 kOhm, 50 ns with xcs1 and xcs2, kT/C of 45 uV at the rail
xcs1 vs vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1.0 pF
xcs2 vs vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1.0 pF
xsd vs en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties xcs1 and xcs2 in under 20 ns

* ERROR AMPLIFIER AND DIVIDER
xota vdd vss vs fb oa ibias reg_en nm otasym
xdiv rail fb vss t1 t2 t3 t4 t5 t6 t7 divider

* PASS GATE DRIVE
* The pass gate sits on a pfet diode to vdd, so it follows vdd at every
* frequency. An nfet driver referred to vss sets the diode current, and the
* pass device mirrors it 21:1.
xdrv pg oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 11 uA at 250 uA of rail current with the 1 uA floor, Vgs near 0.8 V
xmin pg ibias mfoot vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1 uA floor, keeps the diode out of cut-off at light load
xmen mfoot reg_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
xdia pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=4 ad=2.9 as=3.4 pd=25.16 ps=29.72 $ one twenty-first of the pass device, same fingers

* PASS DEVICE
* L = 0.35 gives twice the output resistance of L = 0.15, and half the gate of
* L = 0.5, whose slower diode pole peaked the rail's noise near 10 MHz. At
* slow_cold and tap 7 it carries 400 uA with 0.27 V across it.
xpass rail pg vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.35 nf=84 ad=60.9 as=61.41 pd=506.03 ps=507.05 $ 5 um fingers, Vsg 0.9 V at 250 uA

* COMPENSATION
* The rail's current enters at nm, so the driver gate oa is not tied to the
* rail. coa with its series resistor damps the peak that the pass gate's diode
* pole and the rail pole give near 12 MHz, where 1 pF alone left 1.4 dB of gain margin.
xcc nm mil sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 $ 1.5 pF, crossover 1.2 to 2 MHz. 1.2 pF left 5.2 ps of period jitter at fast_hot
xrz mil rail vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ 1.5 kOhm, the shortest unit. 4 kOhm raised the rail's noise 10% through the inner loop's peak
xca1 oa oad sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1.0 pF
xca2 oa oad sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1.0 pF
xra oad vss vss sky130_fd_pr__res_high_po_0p35 l=19.1 $ 20 kOhm, zero near 4 MHz, lifts the worst rejection from -6 to -16 dB

* DECOUPLING
* The MIM units and the nfet gates hold the rail through the first 20 ns of a
* supply step, before the loop answers, and damp the rail's noise above the
* loop's crossover. 51 pF took the rail noise at fast_hot from 587 to 468 uV
* with 1.5 pF of compensation.
xd1 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest drawn unit, 1.8 pF
xd2 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ six units give 10.9 pF
xd3 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xd4 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xd5 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xd6 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xm1 vss rail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 m=24 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 pF of gate in inversion above 0.7 V, 4800 um2 drawn under the MIM units

* SHUTDOWN
xoff oa en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the driver off
xofg pg reg_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pass gate at vdd
xgnd rail en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the decoupling in under 100 ns

.ends regulator
