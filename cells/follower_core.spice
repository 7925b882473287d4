.subckt follower_core vin vg vout vl vss

* PASS DEVICE
* 20 um fingers; L of 1 um keeps DIBL off the 1 MHz rejection path
XMN vin vg vout vss sky130_fd_pr__nfet_g5v0d10v5 w=25000 l=1 nf=1250
+ ad=7500 as=7500 pd=27000 ps=27000

* REPLICA
* same L and finger as MN, W/9, so it carries the VL consumers at MN's current density
XMR vin vg vl vss sky130_fd_pr__nfet_g5v0d10v5 w=2780 l=1 nf=139
+ ad=834 as=834 pd=3000 ps=3000

* GATE CAPACITOR
* thick-oxide MOS held in inversion by VG (above 2.4 V in regulation), 80,000 um2
XCGM vss vg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10000 l=8 nf=200
+ ad=3000 as=3000 pd=10600 ps=10600
* MIM stacked over the MOS gate area
XCGI vg vss sky130_fd_pr__cap_mim_m3_1 w=280 l=280

* WIRE ESTIMATES
* VG and VOUT run the length of the array, VL only to its centre
CWG vg vss 1p
CWO vout vss 2p
CWL vl vss 0.2p
.ends
