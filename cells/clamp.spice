.subckt clamp vin vss vg up upb nbias vclamp

* VG SENSE
* Three equal PMOS diodes, each well on its own source, tap VG at 2/3 and 1/3 with no body
* effect. They run in weak inversion (a few nA); the MIM string beside them sets the same
* ratio at high frequency and absorbs kickback from the amplifier inputs. l=10 keeps the
* stack near 13 nA at tt and fast_hot.
XS1 t2 t2 vg vg sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=2.2 ps=2.2
XS2 t1 t1 t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=2.2 ps=2.2
XS3 vss vss t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=2.2 ps=2.2
XCS1 vg t2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCS2 t2 t1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCS3 t1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* UP LEVEL BUFFER
* NMOS pair because the up level (about 2 V) is above a PMOS pair's range at VIN 2.7 V. The
* pass device is twenty times its diode. The 5 uA tail is sized for start-up at VIN 2.7 V, where
* VL and so nbias are low and a 1.6 uA tail left the up level 0.45 V short; the 20 pF hold cap
* carries the lift packet. While nbias is still 0 early in the VIN ramp, the tail floats and
* drifts below vss, so XCUT lifts it with VIN.
XUT ut nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=5.2 ps=5.2
XCUT ut vin sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XUA ua t2 ut vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XUB ub uhold ut vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XULA ua ua vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=3.2 ps=3.2
XULB ub ub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=3.2 ps=3.2
XUP uhold ua vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=24 as=24 pd=44.8 ps=44.8
XUS uhold nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XCU uhold vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* DOWN LEVEL BUFFER
* PMOS pair for the down level (about 1 V), wells on their common source. The pump's bottom
* plate returns to vss with its top plate on vclamp, so a run of down decisions draws about
* 2*Cp*vclamp a cycle (4 to 7 uA). The tail is 2 uA and the output twenty times the pair's
* side, so that load costs only tens of mV. The pair stays skewed 2:1. The tail, the pair's
* loads and their bias leg return to the logic's soft rails, because theirs is the current
* that holds those rails off vss and VIN.
XDBN pb nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XDBP pb pb sh vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=2.2 ps=2.2
XDT dt pb sh vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XDA da t1 dt dt sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XDB db dhold dt dt sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=3.2 ps=3.2
XDLA da da sl vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=3.2 ps=3.2
XDLB db db sl vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=3.2 ps=3.2
XDM dm db sl vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XDMP dm dm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=3.2 ps=3.2
XDP dhold dm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=12 as=12 pd=22.4 ps=22.4
XDS dhold nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XCD dhold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* SOFT RAILS
* The select logic switches between sl and sh, which the down buffer's tail and bias currents
* hold 30 to 50 mV inside vss and VIN, so that an edge coupled onto a logic drain stays off the
* substrate and the wells. XRBL keeps a few mV of that while nbias is still off. The
* shifter's loads run from shx behind 500 kOhm. That bounds the current of a shifter that has
* not flipped, which would otherwise lift sl, starve the pull-downs and hold the shifter stuck.
XRSH vin sh vss sky130_fd_pr__res_high_po w=1 l=100
XRSL sl vss vss sky130_fd_pr__res_high_po w=1 l=92
XCSH sh vin sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCSL sl vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* XRBL is xhigh poly because it would take 16 mm in high poly, and its lost temperature
* coefficient in the model moves only the bleed
XRBL sh sl vss sky130_fd_pr__res_xhigh_po w=0.35 l=2700
XRSX sh shx vss sky130_fd_pr__res_high_po w=0.35 l=420
XCSX shx vin sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* DECISION INPUTS
* Every logic drain reaches the next gate through a resistor, so gates see slow edges and the
* charge that a gate throws back lands on a node without junctions. On up and upb this also
* keeps the shifter's kick off the comparator's thin drivers. Each cap behind a resistor
* returns to the rail that its node sits at while the down level is selected, so the logic
* powers up in that state as VIN ramps, and no gate moves while VIN is too low to hold a drain.
* With the down level, vclamp also rides out the pump's own power-up on the wider XSDN.
XRU up upg vss sky130_fd_pr__res_high_po w=0.35 l=30
XRUB upb upbg vss sky130_fd_pr__res_high_po w=0.35 l=30
XCUI upg vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCUBI upbg vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* DECISION LEVEL SHIFTER
* The pull-downs are thirty times the loads, so that up at 1.1 V still flips it. The loads are
* short to keep their channel charge off the low side. The keepers hold the low side while its
* pull-down lets go, and each input's complement is coupled onto the opposite drain to cancel
* the pull-down's gate kick.
XLN1 xub upg sl vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XLN2 xu upbg sl vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=9.2 ps=9.2
XLP1 xub xug shx vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.8 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLP2 xu xubg shx vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLK1 xub xug sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLK2 xu xubg sl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XLC1 upbg xub sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XLC2 upg xu sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* The cross-coupling goes through an RC as well. Otherwise the falling side, which flips in
* about 1 ns, couples through the opposite keeper's gate onto the low side that this keeper
* is just letting go.
XRXU xu xug vss sky130_fd_pr__res_high_po w=0.35 l=40
XCXU xug vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRXUB xub xubg vss sky130_fd_pr__res_high_po w=0.35 l=40
XCXUB xubg vin sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* SELECT DELAY
* The new level reaches vclamp only after the pump has brought its top plate from VG down
* onto vclamp, with its bottom plate still on the lift, so that both plates follow the step.
* The fast copies open the old switch a few ns after the decision. xu rises later than xub
* through its weaker load, so its delay is the shorter.
XRUF xu upf vss sky130_fd_pr__res_high_po w=0.35 l=40
XCUF upf vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XRUD xu upd vss sky130_fd_pr__res_high_po w=0.35 l=60
XCUD upd vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRDF xub dnf vss sky130_fd_pr__res_high_po w=0.35 l=40
XCDF dnf vin sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XRDD xub dnd vss sky130_fd_pr__res_high_po w=0.35 l=80
XCDD dnd vin sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* SELECT GATES
* Each switch closes on the AND of its shifter side and that side delayed, and opens as soon
* as the shifter side falls, so the held levels are never shorted. The undelayed input sits
* next to sl because it switches first, and a keeper holds the stack node at sh while it is
* off. The gates are narrow because they drive only resistors, and a slow edge into a wide
* pair draws its crowbar current through sl. Each stack node carries a small cap, because on
* junction capacitance alone the keeper's pull-up overshot sh by 0.15 V.
XLN7 sub upd upmid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLN8 upmid upf sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLK8 upmid upf sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XCUM upmid vin sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XLP7 sub upf sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLP8 sub upd sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRSUI sub subi vss sky130_fd_pr__res_high_po w=0.35 l=40
XCSUI subi vin sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XLN9 su subi sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLP9 su subi sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLN10 sdb dnd dnmid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLN11 dnmid dnf sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLK11 dnmid dnf sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XCDM dnmid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XLP10 sdb dnf sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLP11 sdb dnd sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRSDI sdb sdbi vss sky130_fd_pr__res_high_po w=0.35 l=40
XCSDI sdbi vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XLN12 sd sdbi sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLP12 sd sdbi sh vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62

* SWITCH GATES
* vclamp's steps couple into the switch gates, so each gate hangs on its own resistor and cap
* and the kick reaches the logic drain divided down.
XRSUP sub subg vss sky130_fd_pr__res_high_po w=0.35 l=80
XCSUP subg vin sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XRSUN su sug vss sky130_fd_pr__res_high_po w=0.35 l=80
XCSUN sug vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XRSDP sdb sdbg vss sky130_fd_pr__res_high_po w=0.35 l=80
XCSDP sdbg vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XRSDN sd sdg vss sky130_fd_pr__res_high_po w=0.35 l=80
XCSDN sdg vin sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* OUTPUT SELECT
* XSUP is the wide device because the up level leaves XSUN little gate drive
XSUN vclamp sug uhold vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XSUP vclamp subg uhold vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=11.2 ps=11.2
XSDN vclamp sdg dhold vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSDP vclamp sdbg dhold vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2

* WIRE ESTIMATES
Cvclamp vclamp vss 20f
.ends
