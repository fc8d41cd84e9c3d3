.subckt mimpair node mid vss
* the lower unit is shorted while the bit's switch is on
xcu node mid sky130_fd_pr__cap_mim_m3_1 w=2 l=2.4 $ 2.4 um, not 2.5, wins back the fine bank's off state at code 0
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

* A fine bit loads one ring node, so its step is a fifth of what the same units
* give on all five nodes. n0 carries the level shifter and has no fine bit. The
* two high bits are single MIMs switched from the bottom plate, whose off state
* is only the middle net's wiring. The lengths set a 0.41% step at slow_cold,
* code 0, with the middle nets' extracted wiring. Switches are 0.42 um (2.6 kOhm
* at slow_cold) and 0.84 um for bit 3, which keeps every time constant under 30 ps.
.subckt finebank n1 n2 n3 n4 vss f0 f1 f2 f3
* BIT 0 ON n2
* The 9 um2 lower side keeps the off state close to the on state. It is drawn as
* two units because the pitch holds no 3 x 3 MIM.
xfu0 n2 mid0 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.9   $ the step itself
xfl0 mid0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2     $ minimum unit, one of the two lower halves
xfm0 mid0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2.5   $ the longest unit two may share a middle net at the pitch
xfs0 mid0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, 2.6 kOhm
* BIT 1 ON n3
xfu1 n3 mid1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.2   $ twice bit 0's step over a 2 x 2 lower unit
xfl1 mid1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2     $ minimum unit, a small lower side doubles the step
xfs1 mid1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, 2.6 kOhm
* BIT 2 ON n4
xfu2 n4 mid2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.35  $ four times bit 0's step
xfs2 mid2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, 2.6 kOhm
* BIT 3 ON n1
* Two units, as the pitch holds no single 3 x 3. They are kept a little under
* twice bit 2, so the step from fine 7 to 8 is never the largest.
xfu3 n1 mid3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.3   $ eight times bit 0's step with xfv3
xfv3 n1 mid3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.3   $ second half, on one plate strap with xfu3
xfs3 mid3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 1.3 kOhm for the two units
.ends finebank
