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
* carries the lift packet.
XUT ut nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=5.2 ps=5.2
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
* side, so that load costs only tens of mV. The pair stays skewed 2:1.
XDBN pb nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XDBP pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=2.2 ps=2.2
XDT dt pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XDA da t1 dt dt sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XDB db dhold dt dt sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=3.2 ps=3.2
XDLA da da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=3.2 ps=3.2
XDLB db db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=3.2 ps=3.2
XDM dm db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XDMP dm dm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=3.2 ps=3.2
XDP dhold dm vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=12 as=12 pd=22.4 ps=22.4
XDS dhold nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XCD dhold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* DECISION LEVEL SHIFTER
* wide pull-downs and long loads, as in the pump, so that up at 1.1 V still flips it. The
* keepers hold the low side while its pull-down lets go, and the complement is coupled onto
* the opposite drain to cancel the pull-down's gate kick. XLP1 and XLK2 are the stronger
* halves, so the shifter powers up selecting the up level.
XLN1 xub up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XLN2 xu upb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XLP1 xub xu vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLP2 xu xub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLK1 xub xu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLK2 xu xub vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XLC1 upb xub sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
XLC2 up xu sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* SELECT DELAY
* The new level reaches vclamp only after the pump has brought its top plate from VG down
* onto vclamp, with its bottom plate still on the lift, so that both plates follow the step.
XLN3 upd1 xu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLP3 upd1 xu vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLC3 upd1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XLN4 upd2 upd1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLP4 upd2 upd1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLC4 upd2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XLN5 dnd1 xub vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLP5 dnd1 xub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLC5 dnd1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XLN6 dnd2 dnd1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLP6 dnd2 dnd1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLC6 dnd2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* SELECT GATES
* Each switch closes on the AND of its shifter side and that side delayed, and opens as soon
* as the shifter side falls, so the held levels are never shorted. The undelayed input sits
* next to vss because it switches first, and a keeper holds the stack node at VIN while it is off.
XLN7 sub upd2 upmid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XLN8 upmid xu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XLK8 upmid xu vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLP7 sub xu vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLP8 sub upd2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLN9 su sub vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XLP9 su sub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XLN10 sdb dnd2 dnmid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XLN11 dnmid xub vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XLK11 dnmid xub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=1.62 ps=1.62
XLP10 sdb xub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLP11 sdb dnd2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XLN12 sd sdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=2.2 ps=2.2
XLP12 sd sdb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2

* OUTPUT SELECT
* XSUP is the wide device because the up level leaves XSUN little gate drive
XSUN vclamp su uhold vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XSUP vclamp sub uhold vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=11.2 ps=11.2
XSDN vclamp sd dhold vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSDP vclamp sdb dhold vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2

* WIRE ESTIMATES
Cvclamp vclamp vss 20f
.ends
