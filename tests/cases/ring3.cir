Three-stage kit inverter ring with a trimmed MIM load on every stage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param code=0
.param capw={2+code}

.subckt inv in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC out vss sky130_fd_pr__cap_mim_m3_1 w={capw} l=2
.ends

VSUP vsup 0 1.8
RSUP vsup vdd 1
X0 n0 n1 vdd 0 inv
X1 n1 n2 vdd 0 inv
X2 n2 n0 vdd 0 inv
.ic v(n0)=0 v(n1)=1.8 v(n2)=0
.save v(n0)
.end
