.subckt ringinv in out rail vss
* lvt devices put the ring's temperature-independent rail near 1.2 V
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62   $ drawn core: code 0 near 211 MHz at slow_cold, code 15 near 191 MHz at fast_hot
xp out in rail rail sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.35 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ twice the nfet, lvt floor is l=0.35
.ends ringinv

.subckt ring5 rail vss n0 n1 n2 n3 n4
x0 n0 n1 rail vss ringinv
x1 n1 n2 rail vss ringinv
x2 n2 n3 rail vss ringinv
x3 n3 n4 rail vss ringinv
x4 n4 n0 rail vss ringinv
.ends ring5
