.subckt bias vl vout vss nbias

* REFERENCE
* five equal segments, about 165 kOhm, for 5 uA from VL at 1.82 V
XR1 vl n1 vss sky130_fd_pr__res_high_po w=1 l=100
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=1 l=100
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=1 l=100
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=1 l=100
XR5 n4 nbias vss sky130_fd_pr__res_high_po w=1 l=100
* the clamp mirrors this device, keep it at w=4 l=2
XNREF nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2

* MAIN SINK
* 50 reference fingers, about 250 uA
XNIB vout nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=50
+ ad=120 as=120 pd=260 ps=260

* REPLICA SINK
* 4 reference fingers, about 20 uA, so the VL consumers follow IB/9 over corners
XNRS vl nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4
+ ad=9.6 as=9.6 pd=20.8 ps=20.8
.ends
