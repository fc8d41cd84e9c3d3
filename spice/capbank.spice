.subckt mimpair node vss sw
* the lower unit is shorted while sw is high
xcu node mid sky130_fd_pr__cap_mim_m3_1 w=2 l=2.5 $ 2.5 um raises the step against the drawn core's 30 fF of wiring a node
xcl mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2   $ minimum unit, a small lower unit keeps the off state small
* 2.6 kOhm at slow_cold, so the step's time constant stays under 30 ps against a 500 ps stage
xsw mid sw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends mimpair

.subckt capbank node vss c0 c1 c2 c3
* BIT 0
xp0 node vss c0 mimpair
* BIT 1
xp1 node vss c1 mimpair
xp2 node vss c1 mimpair
* BIT 2
xp3 node vss c2 mimpair
xp4 node vss c2 mimpair
xp5 node vss c2 mimpair
xp6 node vss c2 mimpair
* BIT 3
xp7 node vss c3 mimpair
xp8 node vss c3 mimpair
xp9 node vss c3 mimpair
xp10 node vss c3 mimpair
xp11 node vss c3 mimpair
xp12 node vss c3 mimpair
xp13 node vss c3 mimpair
xp14 node vss c3 mimpair
.ends capbank
