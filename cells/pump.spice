.subckt pump vin vg vss vclamp phi1 phi1b phi2 phi2b

* SOFT RAILS
* The logic runs between sl and sh, which sit inside vss and VIN by more than any edge kicks a
* logic drain, so that no drain crosses the substrate or its well. The logic's own current sets
* most of the offset, and it rises with VIN as the kicks do. XBL holds about 30 to 80 mV while
* the clock is stopped, so that the first edges after a start are covered too. sl returns through
* sb, which keeps the bottom plate and the pull-downs that need full drive (the phase level
* shifter and liftb) 10 to 130 mV off vss while the clock runs. XRSB is small because that
* offset costs a little of the up step.
XRSH vin sh vss sky130_fd_pr__res_high_po w=0.35 l=22
XCSH sh vin sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XBL sl vss sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRSL sl sb vss sky130_fd_pr__res_high_po w=0.35 l=22
XCSL sl sb sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRSB sb vss vss sky130_fd_pr__res_high_po w=1 l=3
XCSB sb vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* PHASE LEVEL SHIFTER
* Wide pull-downs and long, narrow loads so that a 1.1 V phase still flips it. Each keeper is
* gated from a copy of the opposite side taken a few gates later, so that it still holds its
* drain while that drain's pull-down gate falls. XCX1 takes the gate kick on x2b and sets the
* power-up state (phi2 inactive) while the phases are still low. The phases reach the wide
* pull-down gates through about 2 ns of RC, because a sub-ns phase edge couples through Cgd
* into the drain faster than the keeper can hold it, and the drain then crossed vss by 90 mV.
XRF1 phi2 f2 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRF2 phi2b f2b vss sky130_fd_pr__res_high_po w=0.35 l=30
XCF1 f2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF2 f2b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XN1 x2b f2 sb vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XN2 x2 f2b sb vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XP1 x2b x2 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XP2 x2 x2b sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XK1 x2b b2 sb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XK2 x2 t2p sb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XCX1 x2b sh sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* TOP-PLATE DRIVERS
* x2b falls when phi2 starts and x2 falls when it ends, so the connect to vclamp opens first at
* the start and the connect to VG opens first at the end. x2 rises only once t2p has released
* XK2, which keeps XT3 off until the vclamp switches are open. XN8 is narrow so that the falling
* gate of XT3 does not outrun the device that holds the bottom plate.
XN3 a1 x2b sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP3 a1 x2b sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN4 t2p a1 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP4 t2p a1 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XCT t2p sh sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XN5 t2n t2p sl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP5 t2n t2p sh vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN6 b1 x2 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP6 b1 x2 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN7 b2 b1 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP7 b2 b1 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN8 g3 b2 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP8 g3 b2 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2

* TOP-PLATE SWITCHES
* Gates swing sl to sh. VG sits at most about 0.4 V above VIN, far less than |VT|, so a gate at
* sh keeps XT1 and XT3 off, and no VG-referred level shifter is needed. Their n-wells sit on vw,
* which is kicked above VG before the lift, because the top plate rises 0.1 to 0.4 V above VG
* while it carries the packet into CG. XT2 passes the down level, where XT1 has little drive at
* VIN 2.7 V. When phi2 ends, the narrow pair brings the top plate down from VG first, slowly
* enough that XB1H holds the bottom plate above vss, and the wide pair takes over once it is
* near vclamp. The narrow pair is as strong as that allows, because in start-up the swing from
* VG to vclamp is large and whatever is left when the wide pair closes is pushed into the bottom
* plate.
XT1 top sp vclamp vw sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XT2 top sn vclamp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XT1W top t2n vclamp vw sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XT2W top t2p vclamp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XT3 top g3 vg vw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=11.2 ps=11.2

* PUMP CAPACITOR
* 0.8 pF rather than 0.67 pF, so that the clamp offset still gives 7 to 9 mV/us at fast_hot
XCP top bot sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* PHASE-END DELAYS
* c1 falls with t2n when phi2 starts but rises slowly when it ends, so the wide top-plate pair
* and the end of the well kick follow once the narrow pair has brought the top plate near
* vclamp. c3 rises slower still and opens the lift well into phi1, after the clamp has moved
* vclamp to the new level with both plates on it.
XN9 c1 t2n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP9 c1 t2n sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XN10 c2 c1 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP10 c2 c1 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN11 c3 c2 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP11 c3 c2 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XC3 c3 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XN28 c4 c3 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP28 c4 c3 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN29 c5 c4 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP29 c5 c4 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04

* WIDE TOP-PLATE PAIR
* NOR of t2n and c2. t2n sits on the VIN side of the series pair because it switches first.
* Each NOR's stack node is held at sl by a keeper while its VIN-side PMOS is off.
XN12 sn t2n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XN13 sn c2 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XP12 snor t2n sh vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XP13 sn c2 snor vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XK12 snor t2n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN14 sp sn sl vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XP14 sp sn sh vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2

* WELL KICK
* kd is the kick two gates later, so that XW closes only once the kick has finished falling
* XNKD holds kd while wn falls at the start of phi2, which would otherwise pull kd through
* XP24 below vss at the first edges.
XN22 kick c1 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP22 kick c1 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XNKA ka kick sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XPKA ka kick sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XNKD kd ka sl vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.756 as=0.756 pd=2.46 ps=2.46
XPKD kd ka sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XCKD kd sl sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* LIFT LATCH
* Set a few gates after XT3 has closed, once the top plate has met VG, and reset by c5. The
* set path starts from b2 rather than from the wide gate g3, whose edges are too fast for a
* small gate. The early input of each NOR sits on the VIN side. When the lift opens, liftb
* starts the bottom plate's return through the narrow XB0A, and hold, slowed by XCHD, closes
* the wide XB0 once the plate is most of the way down, so the top plate and its well are not
* dragged down with it.
* XN20 holds liftb against the gate charge of XB2 when the clamp drops vclamp in phi2.
XN26 q1 b2 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XP26 q1 b2 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XN27 set q1 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP27 set q1 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.04 ps=2.04
XC4 set vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XN16 lift c5 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN17 lift liftx sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP16 lor c5 sh vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XP17 lift liftx lor vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XK16 lor c5 sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XCLX liftx sh sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XN18 liftx set sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN19 liftx lift sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP18 xor set sh vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XP19 liftx lift xor vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XK18 xor set sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XCLB liftb sh sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XN20 liftb lift sb vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.756 as=0.756 pd=2.46 ps=2.46
XP20 liftb lift sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN21 hold lift sl vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XP21 hold lift sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XCHD hold sb sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* WELL RESTORE GATE
* OR of t2n and kd, so XW opens before the kick rises and closes after it has fallen.
* t2n sits on the VIN side of the series pair because it switches first.
XN23 wn t2n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN24 wn kd sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP23 wor t2n sh vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XP24 wn kd wor vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XK23 wor t2n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XN25 wgate wn sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XP25 wgate wn sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04

* TOP-PLATE WELL
* About a tenth of VIN of kick. Most of vw's capacitance goes to VG, so vw follows the step that
* VG takes while XW is open, and the top plate's own steps move it little. XW is wide because it
* holds vw on VG while the clamp moves vclamp and the bottom plate returns. XWN carries the
* restore while VG is still below a PMOS threshold in start-up.
XCW kick vw sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCWD vw vg sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XW vw wgate vg vw sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=3 ad=9.6 as=9.6 pd=19.2 ps=19.2
XWN vw wn vg vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2

* BOTTOM-PLATE CONNECT DURING THE TOP'S FALL
* NOR of t2n and the inverted lift, high from the end of phi2 until the lift opens. XB1H holds
* the bottom plate on vclamp while the top plate falls from VG, so that the plate stays above
* vss even when vclamp is near vss in start-up. It is off during the lift itself, which XB1
* alone must keep slow. lx switches first, so it sits on the VIN side of the series pair.
XNLX lx lift sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XPLX lx lift sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XNBH1 bh t2n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XNBH2 bh lx sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XPBH1 bor lx sh vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XPBH2 bh t2n bor vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XKBH bor lx sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62

* BOTTOM-PLATE SWITCHES
* hold is wide to pin the bottom plate while the top plate jumps to VG. The lift path is narrow
* because its resistance against XT3 sets the top plate's rise above VG. XB2 carries the up
* level, which leaves XB1 little drive at VIN 2.7 V, so it is the wider of the two.
XB0A bot liftb sb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XB0 bot hold sb vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=7.2 ps=7.2
XB1 bot lift vclamp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XB1H bot bh vclamp vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=7.2 ps=7.2
XB2 bot liftb vclamp vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2

* WIRE ESTIMATES
Ctop top vss 20f
Cbot bot vss 20f
Cvg vg vss 20f
.ends
