.subckt ota5t vdd vss inp inn out nbias en

* INPUT PAIR
x1 dio inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt leaves the tail headroom at slow_cold, 32 um2 for a 3 mV rail sigma
x2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches x1

* MIRROR LOAD
x3 dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt holds dio near 0.8 V at slow_cold, W/L 2.7 keeps x4 saturated, 96 um2 for matching
x4 out dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches x3

* TAIL
x5 tail nbias foot vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the bias diode, Vdsat 0.11 V at slow_cold
x6 foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable, under 2 mV at 5 uA

.ends ota5t
