.subckt output_cap vout vss

* DECOUPLING
* thick-oxide MOS, inverted by VOUT at 1.8 V, sized with the burst budget
XCOM vss vout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5000 l=8 nf=100
+ ad=1500 as=1500 pd=5300 ps=5300
* MIM stacked over the same area
XCOI vout vss sky130_fd_pr__cap_mim_m3_1 w=200 l=200
.ends
