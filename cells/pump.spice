.subckt pump vin vg vss vclamp phi1 phi1b phi2 phi2b

* PHASE LEVEL SHIFTER
* Wide pull-downs and long, narrow loads so that a 1.1 V phase still flips it. The keepers
* hold the low side while its pull-down lets go, and each phase's complement is coupled
* onto the opposite drain to cancel the pull-down's gate kick. XP2 and XK1 are the stronger
* halves, so the latch powers up with phi2 inactive while the phases are still low.
XN1 x2b phi2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XN2 x2 phi2b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XP1 x2b x2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP2 x2 x2b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XK1 x2b x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XK2 x2 x2b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XCN1 phi2b x2b sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCN2 phi2 x2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* TOP-PLATE DRIVERS
* x2b falls fast when phi2 starts and x2 falls fast when it ends, so the connect to vclamp
* opens first at the start and the connect to VG opens first at the end. phi1 is not used,
* because the top plate stays on vclamp from the end of one phi2 to the start of the next.
XN3 a1 x2b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP3 a1 x2b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN4 t2p a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP4 t2p a1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN5 t2n t2p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP5 t2n t2p vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN6 b1 x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP6 b1 x2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN7 b2 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP7 b2 b1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN8 g3 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XP8 g3 b2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2

* TOP-PLATE SWITCHES
* Gates swing 0 to VIN. VG sits at most about 0.4 V above VIN, far less than |VT|, so a
* gate at VIN keeps XT1 and XT3 off, and no VG-referred level shifter is needed. Their
* n-wells sit on vw, which is kicked above VG before the lift, because the top plate rises
* 0.1 to 0.4 V above VG while it carries the packet into CG. XT2 passes the down level,
* where XT1 has little drive at VIN 2.7 V. When phi2 ends, the narrow pair brings the top
* plate down from VG first, slowly enough that the lift holds the bottom plate above vss,
* and the wide pair takes over once it is near vclamp.
XT1 top sp vclamp vw sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XT2 top sn vclamp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XT1W top t2n vclamp vw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XT2W top t2p vclamp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XT3 top g3 vg vw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=11.2 ps=11.2

* PUMP CAPACITOR
* 0.8 pF rather than 0.67 pF, so that the clamp offset still gives 7 to 9 mV/us at fast_hot
XCP top bot sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* PHASE-END DELAYS
* c1 falls with t2n when phi2 starts but rises slowly when it ends, so the wide top-plate
* pair and the end of the well kick follow once the narrow pair has brought the top plate
* near vclamp. c3 rises slower still and opens the lift well into phi1, after the clamp has
* moved vclamp to the new level with both plates on it.
XN9 c1 t2n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP9 c1 t2n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XN10 c2 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP10 c2 c1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN11 c3 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP11 c3 c2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=1.62 ps=1.62
XC3 c3 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XN28 c4 c3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP28 c4 c3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN29 c5 c4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP29 c5 c4 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04

* WIDE TOP-PLATE PAIR
* NOR of t2n and c2. t2n sits on the VIN side of the series pair because it switches first.
* Each NOR's stack node is held at vss by a keeper while its VIN-side PMOS is off.
XN12 sn t2n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN13 sn c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XP12 snor t2n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XP13 sn c2 snor vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XK12 snor t2n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN14 sp sn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XP14 sp sn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2

* WELL KICK
XN22 kick c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP22 kick c1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2

* LIFT LATCH
* Set a few gates after XT3 has closed, once the top plate has met VG, and reset by c5. The
* set path starts from b2 rather than from the wide gate g3, whose edges are too fast for a
* small gate. The early input of each NOR sits on the VIN side. hold lets go one gate after
* the lift has closed and comes back slowly after it has opened, so the bottom plate is never
* left at vss by a device turning off and its return does not pull vclamp down.
XN26 q1 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP26 q1 b2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN27 set q1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP27 set q1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.04 ps=2.04
XC4 set vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XN16 lift c5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN17 lift liftx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP16 lor c5 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XP17 lift liftx lor vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XK16 lor c5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN18 liftx set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN19 liftx lift vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP18 xor set vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XP19 liftx lift xor vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XK18 xor set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN20 liftb lift vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP20 liftb lift vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN21 hold lift vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XP21 hold lift vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62

* WELL RESTORE GATE
* OR of t2n and the kick, so XW opens before the kick rises and closes after it has fallen.
* t2n sits on the VIN side of the series pair because it switches first.
XN23 wn t2n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN24 wn kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP23 wor t2n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XP24 wn kick wor vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XK23 wor t2n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN25 wgate wn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP25 wgate wn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04

* TOP-PLATE WELL
* About a tenth of VIN of kick. Most of vw's capacitance goes to VG, so vw follows the step
* that VG takes while XW is open. XWN carries the restore while VG is still below a PMOS
* threshold in start-up.
XCW kick vw sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCWD vw vg sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XW vw wgate vg vw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XWN vw wn vg vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2

* BOTTOM-PLATE SWITCHES
* hold is wide to pin the bottom plate while the top plate jumps to VG. The lift path is
* narrow because its resistance against XT3 sets the top plate's rise above VG.
XB0 bot hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=7.2 ps=7.2
XB1 bot lift vclamp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XB2 bot liftb vclamp vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2

* WIRE ESTIMATES
Ctop top vss 20f
Cbot bot vss 20f
Cvg vg vss 20f
.ends
