.subckt startup vin vg vl vss

* BIAS
* threshold-referenced, about 10 uA = VGS(XM1)/R; XPC keeps the loop out of its zero state
XPC nc off vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1
+ ad=0.6 as=0.6 pd=2.2 ps=2.2
XM1 nc nr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1
+ ad=6 as=6 pd=11.2 ps=11.2
XM2 pb nc nr vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=6 as=6 pd=11.2 ps=11.2
XR nr vss vss sky130_fd_pr__res_high_po w=1 l=260
XPD pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2
+ ad=12 as=12 pd=22.4 ps=22.4

* BIAS SHUTDOWN
* minimum switches, they only move gates
XNC nc off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.6 as=0.6 pd=2.2 ps=2.2
XPPB pb on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.6 as=0.6 pd=2.2 ps=2.2

* GATE CURRENT SOURCE
* 6x the bias; wide so that it stays in saturation to within 0.2 V of VIN
XP1 x pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 nf=12
+ ad=72 as=72 pd=134.4 ps=134.4
* XP2 blocks VG from VIN once released, with its well and gate both at max(VIN, VG)
XP2 vg g2 x well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4
+ ad=24 as=24 pd=44.8 ps=44.8
* minimum drivers for the XP2 gate
XNG2 g2 on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.6 as=0.6 pd=2.2 ps=2.2
XPG2 g2 on well well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.6 as=0.6 pd=2.2 ps=2.2

* WELL SELECTOR
* small, the well only needs charge; it floats while VIN and VG are within a threshold of each other,
* and then its junctions carry only leakage
XPW1 well vg vin well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=1.2 as=1.2 pd=3.2 ps=3.2
XPW2 well vin vg well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=1.2 as=1.2 pd=3.2 ps=3.2

* VL DETECTOR
* XPLL is a quarter of XPD; the long XNL puts the trip near 1.66 V against that load, so that
* the pump has about 0.2 V of VG left to cover after release
XPLL dl pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1
+ ad=3 as=3 pd=6.2 ps=6.2
XNL dl vl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=9 nf=1
+ ad=0.6 as=0.6 pd=2.2 ps=2.2

* VG DETECTOR
* matched pair at the reference size, loads and tail from half of XPD;
* it trips at VG = VIN - 5 uA * ROFF, about 0.23 V, and VG only sees a gate
XROFF vin vt vss sky130_fd_pr__res_high_po w=1 l=140
XNR vt vt vs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2
XNGD dg vg vs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2
XPLG dg pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=6 as=6 pd=11.2 ps=11.2
XPNB nb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
+ ad=6 as=6 pd=11.2 ps=11.2
XNNB nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2
XNT vs nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2
+ ad=4.8 as=4.8 pd=10.4 ps=10.4
* dg floats once the loads are off; hold it at VIN
XPDG dg on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.6 as=0.6 pd=2.2 ps=2.2

* RELEASE LATCH
* either detector pulls off high; XNI1 is long so that the set devices win,
* and XNI2 is wide so that on drops early
XPSL off dl vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2
XPSG off dg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
+ ad=4.8 as=4.8 pd=9.2 ps=9.2
XPI1 off on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.6 as=0.6 pd=2.2 ps=2.2
XNI1 off on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
+ ad=0.6 as=0.6 pd=2.2 ps=2.2
XPI2 on off vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad=0.6 as=0.6 pd=2.2 ps=2.2
XNI2 on off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
+ ad=1.2 as=1.2 pd=3.2 ps=3.2

* POWER-UP STATE
* on rises with VIN and off stays at vss, so the latch powers up with the source running;
* dl and dg ride up with VIN until their loads are biased
XCON vin on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 nf=1
+ ad=6 as=6 pd=11.2 ps=11.2
XCOFF vss off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1
+ ad=6 as=6 pd=11.2 ps=11.2
XCDL vin dl vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2
XCDG vin dg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2
.ends
