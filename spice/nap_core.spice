.include ring5.spice
.include capbank.spice
.include levelshift.spice

.subckt nap_core vdd vss rail reg_en c0 c1 c2 c3 f0 f1 f2 f3 clk_ls
* RING
xring rail vss n0 n1 n2 n3 n4 ring5

* BANKS
xb0 n0 vss c0 c1 c2 c3 capbank
xb1 n1 vss c0 c1 c2 c3 capbank
xb2 n2 vss c0 c1 c2 c3 capbank
xb3 n3 vss c0 c1 c2 c3 capbank
xb4 n4 vss c0 c1 c2 c3 capbank
xf n1 n2 n3 n4 vss f0 f1 f2 f3 finebank

* LEVEL SHIFTER ON n0, DUMMIES ELSEWHERE
xls vdd vss rail n0 reg_en clk_ls levelshift
xd1 rail vss n1 lsdummy
xd2 rail vss n2 lsdummy
xd3 rail vss n3 lsdummy
xd4 rail vss n4 lsdummy

.ends nap_core
