.subckt otasym vdd vss inp inn out nbias en nm

* INPUT PAIR
x1 da inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt leaves the tail headroom at slow_cold, 32 um2 for a 3 mV rail sigma
x2 db inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches x1

* PFET MIRRORS
* L = 3 keeps the poles at da and db above 30 MHz, where L = 6 put them near crossover.
x3 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode of the inp side
x4 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode of the inn side
x5 out da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, sources the inp side into out
x6 nm db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, the inn side into the nfet mirror

* NFET MIRROR
* out is referred to vss, so the nfet driver behind it sees no supply. The
* regulator's compensation current enters at nm, a low-impedance node.
x7 nm nm vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 7.5 uA, 256 um2 because its current mismatch counts against gm of the pair
x8 out nm vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches x7

* NM BIAS
* 5 uA more through x7 lifts the pole at nm to about three times crossover. x15
* returns the same current into out, so the output stays balanced.
x11 pb nbias bfoot vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, 1:1 with the bias diode
x12 bfoot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable
x13 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for the two sources below
x14 nm pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA into nm, 64 um2 for the same reason as x7
x15 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA into out, matches x14

* TAIL
x9 tail nbias foot vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the bias diode, Vdsat 0.11 V at slow_cold
x10 foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable, under 2 mV at 5 uA

.ends otasym
