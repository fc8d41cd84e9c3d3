.subckt divider rail fb vss t1 t2 t3 t4 t5 t6 t7

* UPPER LEG
* Every segment is a whole number of 6.25 kOhm units, so the head resistance
* scales with the ratio. Four pieces carry the fractional remainders. Units are
* 0.69 um wide, which halves their mismatch against 0.35 um at the same area of
* poly capacitance per unit.
xu1 rail u1 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ 6.25 kOhm unit, upper leg 25 kOhm, a quarter of the first design, lifts the fb pole above the large input pair's gate
xu2 u1 u2 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xu3 u2 u3 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xu4 u3 fb vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit

* LOWER LEG ABOVE TAP 7
xf1 fb f1 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit, 8 units give 1.35 V at tap 7
xf2 f1 f2 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xf3 f2 f3 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xf4 f3 f4 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xf5 f4 f5 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xf6 f5 f6 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xf7 f6 f7 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xf8 f7 m7 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit

* TAP SEGMENTS
xs7 m7 m6 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ 1 unit, 1.30 V at tap 6
xs6 m6 m5 vss sky130_fd_pr__res_high_po_0p69 l=15.95 $ 1.2857 units, 1.25 V at tap 5
xs5a m5 s5 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs5b s5 m4 vss sky130_fd_pr__res_high_po_0p69 l=8.37 $ 0.7143 units, 1.20 V at tap 4
xs4a m4 s4a vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs4b s4a s4b vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs4c s4b m3 vss sky130_fd_pr__res_high_po_0p69 l=4.20 $ 0.4 units, 1.15 V at tap 3
xs3a m3 s3a vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs3b s3a s3b vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs3c s3b s3c vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs3d s3c m2 vss sky130_fd_pr__res_high_po_0p69 l=6.85 $ 0.6 units, 1.10 V at tap 2
xs2a m2 s2a vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs2b s2a s2b vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs2c s2b s2c vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs2d s2c s2d vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs2e s2d s2e vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs2f s2e m1 vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit, 6 units give 1.05 V at tap 1
xs1a m1 s1a vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs1b s1a s1b vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs1c s1b s1c vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs1d s1c s1d vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs1e s1d s1e vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs1f s1e s1f vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs1g s1f s1g vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs1h s1g s1h vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs1i s1h s1i vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs1j s1i s1j vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs1k s1j s1k vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit
xs1l s1k vss vss sky130_fd_pr__res_high_po_0p69 l=12.17 $ unit, 12 units give 1.00 V at tap 0

* TAP SWITCHES
* Sources sit at vss, so every switch sees the whole supply on its gate.
xw7 m7 t7 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 46 Ohm at slow_cold, 0.1% of the 50 kOhm lower leg
xw6 m6 t6 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as tap 7, longer legs only add margin
xw5 m5 t5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as tap 7
xw4 m4 t4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as tap 7
xw3 m3 t3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as tap 7
xw2 m2 t2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as tap 7
xw1 m1 t1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as tap 7

.ends divider
