.subckt follower_core vin vg vout vl vss

* PASS DEVICE
* 20 um fingers; L of 1 um keeps DIBL off the 1 MHz rejection path
XMN vin vg vout vss sky130_fd_pr__nfet_g5v0d10v5 w=25000 l=1 nf=1250
+ ad=6250 as=6250 pd=25625 ps=25625

* REPLICA
* same L and finger as MN, W/8.9; 140 fingers, so that four groups of 35 sit about the array centre
XMR vin vg vl vss sky130_fd_pr__nfet_g5v0d10v5 w=2800 l=1 nf=140
+ ad=700 as=700 pd=2870 ps=2870

* GATE CAPACITOR
* thick-oxide MOS held in inversion by VG (above 2.4 V in regulation), 80,000 um2 in 20 um fingers
XCGM vss vg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10000 l=8 nf=500
+ ad=2550 as=2550 pd=10455 ps=10455
* MIM stacked over the MOS gate area
XCGI vg vss sky130_fd_pr__cap_mim_m3_1 w=400 l=196
.ends
