.subckt ringinv in out rail vss
* lvt devices put the ring's temperature-independent rail near 1.2 V
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42   $ code 0 at 206 MHz at slow_cold for mismatch, code 15 at 200 MHz at fast_hot
xp out in rail rail sky130_fd_pr__pfet_01v8_lvt w=3.84 l=0.35 ad=1.1136 as=1.1136 pd=8.26 ps=8.26  $ twice the nfet, lvt floor is l=0.35
.ends ringinv

.subckt ring5 rail vss n0 n1 n2 n3 n4
x0 n0 n1 rail vss ringinv
x1 n1 n2 rail vss ringinv
x2 n2 n3 rail vss ringinv
x3 n3 n4 rail vss ringinv
x4 n4 n0 rail vss ringinv
.ends ring5
