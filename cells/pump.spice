.subckt pump vin vg vss vclamp phi1 phi1b phi2 phi2b

* PHASE LEVEL SHIFTERS
* wide pull-downs and long, narrow loads so that a 1.1 V phase still flips them
XN1 x1b phi1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XN2 x1 phi1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XP1 x1b x1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP2 x1 x1b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN3 x2b phi2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XN4 x2 phi2b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XP3 x2b x2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP4 x2 x2b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62

* SWITCH DRIVERS
* Every switch below is turned off by the pulled-down edge of x1 or x2 and turned on by the
* slow pulled-up edge, so the two top-plate switches break before they make. The slow edge
* only meets a minimum inverter, to keep crowbar current down.
XN5 a1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP5 a1 x1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN6 n1 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP6 n1 a1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN7 d1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP7 d1 n1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN8 e2 x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP8 e2 x2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN9 b2 e2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP9 b2 e2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN10 d2 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP10 d2 b2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2

* GATES REFERRED TO VG
* The coupling caps pull g1 and g2 from VG down by most of VIN, and the cross-coupled pair
* holds the idle gate at VG. The g1 cap is about fourteen times its gate load: at slow_cold the
* up level is only a few hundred mV above VG - VIN and XT1 carries body effect from its VG
* well, so its drive depends steeply on how far g1 is pulled down. XT3 needs less.
XC1 g1 d1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2 g2 d2 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XR1 g1 g2 vg vg sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XR2 g2 g1 vg vg sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2

* TOP-PLATE SWITCHES
* n-wells on VG because the top plate follows VG in phi2, which can sit above VIN. XT2 carries
* the down level and XT1 the up level; XT3 settles the top plate on VG within about 2 ns.
XT1 top g1 vclamp vg sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XT2 top n1 vclamp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XT3 top g2 vg vg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=11.2 ps=11.2

* PUMP CAPACITOR
* 0.8 pF rather than 0.67 pF, so that the VG/3 offset still gives 7 mV/us at fast_hot
XCP top bot sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* BOTTOM-PLATE SEQUENCE
* hold lets go of the bottom plate through the long-channel half of the chain, about 3 ns
* after the top plate has met VG, and takes it back through the short half soon after the top
* switch has opened; lift closes after hold has let go and opens first. A bottom plate let go
* early rides up with the top plate and shifts the down level.
XN11 h1 e2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP11 h1 e2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN12 h2 h1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP12 h2 h1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN13 h3 h2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP13 h3 h2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN14 h4 h3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP14 h4 h3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN15 h5 h4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP15 h5 h4 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN16 h6 h5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP16 h6 h5 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN17 holdb h2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN18 holdb h6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP17 hor h2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XP18 holdb h6 hor vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XN19 hold holdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP19 hold holdb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN20 j1 hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP20 j1 hold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN21 holdd j1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP21 holdd j1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN22 lift e2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN23 lift holdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP22 lor e2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XP23 lift holdd lor vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XN24 liftb lift vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP24 liftb lift vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04

* BOTTOM-PLATE SWITCHES
* hold is wide to pin the bottom plate while the top plate jumps to VG. The lift path is kept
* narrow because its resistance against the top switch sets the top-plate overshoot above VG;
* the PMOS is the wider half because it carries the up level at VIN 2.7 V.
XB0 bot hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=7.2 ps=7.2
XB1 bot lift vclamp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XB2 bot liftb vclamp vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=4.2 ps=4.2

* WIRE ESTIMATES
Ctop top vss 20f
Cbot bot vss 20f
Cvg vg vss 20f
.ends
