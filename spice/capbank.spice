.subckt mimpair node mid vss
* the lower unit is shorted while the bit's switch is on
xcu node mid sky130_fd_pr__cap_mim_m3_1 w=2 l=2.5 $ 2.5 um raises the step against the drawn core's 30 fF of wiring a node
xcl mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2   $ minimum unit, a small lower unit keeps the off state small
.ends mimpair

* Every bit has one switch, sized for 2.6 kOhm a pair at slow_cold, so the step's time constant
* stays under 30 ps against a 500 ps stage. A wide nfet is stronger per um than the 0.42 um one
* (narrow-width effect), so bits 1 to 3 are narrower than two, four and eight times 0.42 um.
.subckt capbank node vss c0 c1 c2 c3
* BIT 0
xp0 node mid0 vss mimpair
xs0 mid0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 2.6 kOhm
* BIT 1
xp1 node mid1 vss mimpair
xp2 node mid1 vss mimpair
xs1 mid1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02   $ 1.3 kOhm, not 0.84 um
* BIT 2
xp3 node mid2 vss mimpair
xp4 node mid2 vss mimpair
xp5 node mid2 vss mimpair
xp6 node mid2 vss mimpair
xs2 mid2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1     $ 650 Ohm, not 1.68 um
* BIT 3
xp7 node mid3 vss mimpair
xp8 node mid3 vss mimpair
xp9 node mid3 vss mimpair
xp10 node mid3 vss mimpair
xp11 node mid3 vss mimpair
xp12 node mid3 vss mimpair
xp13 node mid3 vss mimpair
xp14 node mid3 vss mimpair
xs3 mid3 c3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38      $ 323 Ohm, not 3.36 um
.ends capbank
