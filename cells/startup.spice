.subckt startup vin vg vl vss

* SOFT GROUND
* Logic and bias return to sl, so that their low nodes sit above the substrate while the
* startup switches. sl carries about 20 uA while the bias runs.
* Control nets that reach a switch, the bias or the next inverter are RC nodes of about
* 0.2 us behind their drivers (XR and XC pairs below). Such a net touches only a resistor, a
* capacitor and gates, so it has no junction to kick, and the inverter that it feeds sees a
* slow input, so that inverter's own output is not kicked past its rail either.
XRSL sl vss vss sky130_fd_pr__res_high_po w=1 l=30
XCSL sl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* A trickle of 0.5 to 1.7 uA from VIN keeps sl 5 to 17 mV above vss while the startup is
* idle. Without it sl and x sit on vss, and the VG dip of a load step took them 0.3 mV below
* the substrate through XP2 and XNX. XCSF keeps the middle node below VIN while VIN rises
* from 0 and neither device conducts yet.
XSLA sl_feed vss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=1.62 ps=1.62
XSLB sl vss sl_feed vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=1.62 ps=1.62
XCSF sl_feed vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* VL DETECTOR
* Always on: a long PMOS trickle against a long NMOS on VL. The bias adds XPH to the load
* while it runs, which puts the release near 1.6 V and the re-arm near 1.0 V. The first
* inverter is long because dl crosses its threshold slowly.
XPT1 dt1 vss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=1.62 ps=1.62
XPT2 dt2 vss dt1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=1.62 ps=1.62
XPT3 dt3 vss dt2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=1.62 ps=1.62
XPT4 dt4 vss dt3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=1.62 ps=1.62
XPT5 dl vss dt4 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=1.62 ps=1.62
XPH dl pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XND dl vl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.252 as=0.252 pd=1.62 ps=1.62
XIDP vl_drive dl vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=1.62 ps=1.62
XIDN vl_drive dl sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRVLG vl_drive vl_good vss sky130_fd_pr__res_high_po w=0.35 l=350
XCVLG vl_good vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* BIAS ENABLE
* The bias runs while VL is low and until the sequence below has finished its release.
* vl_good sits at the bottom of the stack, so the middle node is held at sl while A switches.
XEP1 enable_drive vl_good vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XEP2 enable_drive stage_a_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XEN1 enable_drive stage_a_n enable_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XEN2 enable_mid vl_good sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XREN enable_drive bias_en vss sky130_fd_pr__res_high_po w=0.35 l=350
XCEN bias_en vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XBIP disable_drive bias_en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XBIN disable_drive bias_en sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRDS disable_drive bias_off vss sky130_fd_pr__res_high_po w=0.35 l=350
XCDS bias_off vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* BIAS
* threshold-referenced, about 10 uA = VGS(XM1)/R; XPC feeds XM1 and keeps the loop out of its zero state
XPC nc bias_off vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=1.62 ps=1.62
XM1 nc nr sl vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=11.2 ps=11.2
XM2 pb nc nr vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=11.2 ps=11.2
XR nr sl vss sky130_fd_pr__res_high_po w=1 l=260
XPD pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=12 as=12 pd=22.4 ps=22.4
XNC nc bias_off sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
* XPPB is long so that pb returns to VIN slowly when the bias stops, because XP1's wide gate
* kicked x1 2.5 mV above VIN through XPK. XCPD holds pb to VIN while the bias starts, when XPPB
* has let go and the first rise of nc reaches pb through XM2 before XM2 conducts.
XPPB pb bias_en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=1.62 ps=1.62
XCPD pb vin sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* VG DETECTOR
* matched pair; it trips at VG = VIN - 2 uA * ROFF, about 0.13 V, and VG only sees a gate
XROFF vin vt vss sky130_fd_pr__res_high_po w=1 l=182
XNR vt vt vs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=5.2 ps=5.2
XNGD dg vg vs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=5.2 ps=5.2
XPLG dg pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XPNB nb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XNNB nb nb sl vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=5.2 ps=5.2
XNT vs nb sl vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2 ad=4.8 as=4.8 pd=10.4 ps=10.4
* Without bias dg is held at VIN and vg_near reads as VG near VIN, so a detector that is
* still starting never asks for charge.
XPDK dg bias_en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XPSG near_drive dg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XNSG near_drive nb sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XPVN near_drive bias_en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XNBK nb bias_off sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
* While the ramp is still on its way down, near_n stops the source at once, because the pump
* may already be lifting VG towards VIN and x follows VG until step A lets go.
XNIP near_n near_drive vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XNIN near_n near_drive sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XPFD stage_d_n near_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRVGN near_drive vg_near vss sky130_fd_pr__res_high_po w=0.35 l=350
XCVGN vg_near vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* VIN CHECK
* The switches of the well cannot pass x below about 2 V, so the source must not start while a
* slow ramp holds VIN there. vin_low is high with the bias off and stays high until VIN exceeds
* one PMOS VSG plus one NMOS VT, about 2 V, so a bias that starts at a low VIN cannot raise run.
* XOKS cuts the diode while the bias is off, because XOKK then holds its gate at sl.
XOKS ok_mid bias_off vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XOK1 vin_ok vin_ok ok_mid vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XOKM vin_ok nb sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=1.62 ps=1.62
XOKN low_drive vin_ok sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XVLP low_drive pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XVLK low_drive bias_en vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XOKK vin_ok bias_off sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRVLW low_drive vin_low vss sky130_fd_pr__res_high_po w=0.35 l=350
XCVLW vin_low vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* RUN
* ratioed NOR, loaded from the bias; with the bias off vl_good holds it low
XRUNP run pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRUN1 run vl_good sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRUN2 run vg_near sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRUN3 run vin_low sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRIP run_drive run vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRIN run_drive run sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRRN run_drive run_n vss sky130_fd_pr__res_high_po w=0.35 l=350
XCRN run_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* SEQUENCE RAMP
* The ramp is an RC node of about 2.3 us behind the run inverter. Four inverters of graded
* strength ratio read it at rising thresholds, so the switches move in the order A, B, C, D
* while it rises and D, C, B, A while it falls, whatever the corner and however often run
* toggles. A fifth, highest threshold E lets go of x1 only after D has passed the current.
XRMP ramp_drive run_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRMN ramp_drive run_n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRRMP ramp_drive ramp vss sky130_fd_pr__res_high_po w=0.35 l=500
XCRMP ramp vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48
XTAP step_a_n ramp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.252 as=0.252 pd=1.62 ps=1.62
XTAN step_a_n ramp sl vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=3.2 ps=3.2
XTBP step_b_n ramp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.04 ps=2.04
XTBN step_b_n ramp sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XTCP step_c_n ramp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=2.88 ps=2.88
XTCN step_c_n ramp sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XTDP step_d_n ramp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=3.2 ps=3.2
XTDN step_d_n ramp sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.252 as=0.252 pd=1.62 ps=1.62
XTEP step_e_n ramp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XTEN step_e_n ramp sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=1.62 ps=1.62

* SWITCH GATES
XRAN step_a_n stage_a_n vss sky130_fd_pr__res_high_po w=0.35 l=350
XCAN stage_a_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XA1P drive_a stage_a_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XA1N drive_a stage_a_n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRA drive_a stage_a vss sky130_fd_pr__res_high_po w=0.35 l=350
XCA stage_a vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRBN step_b_n stage_b_n vss sky130_fd_pr__res_high_po w=0.35 l=350
XCBN stage_b_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XB1P drive_b stage_b_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XB1N drive_b stage_b_n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRB drive_b stage_b vss sky130_fd_pr__res_high_po w=0.35 l=350
XCB stage_b vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRCN step_c_n stage_c_n vss sky130_fd_pr__res_high_po w=0.35 l=350
XCCN stage_c_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1P drive_c stage_c_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XC1N drive_c stage_c_n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRC drive_c stage_c vss sky130_fd_pr__res_high_po w=0.35 l=350
XCC stage_c vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRDN step_d_n stage_d_n vss sky130_fd_pr__res_high_po w=0.35 l=350
XCDN stage_d_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XREN2 step_e_n stage_e_n vss sky130_fd_pr__res_high_po w=0.35 l=350
XCEN2 stage_e_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XE1P drive_e stage_e_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XE1N drive_e stage_e_n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XRE drive_e stage_e vss sky130_fd_pr__res_high_po w=0.35 l=350
XCE stage_e vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* GATE CURRENT SOURCE
* 6x the bias, wide so that it stays in saturation to within 0.2 V of VIN. It mirrors pb
* whenever the bias runs; XPS passes its current to x only in step D, and XPK holds x1 at
* VIN outside step E, strongly, because the wide XP1 couples pb edges into x1.
XP1 x1 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 nf=12 ad=72 as=72 pd=134.4 ps=134.4
XPS x stage_d_n x1 vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=24 as=24 pd=44.8 ps=44.8
XPK x1 stage_e vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2

* BLOCKING SWITCH AND ITS WELL
* The well of XP2, SX and SB follows x while the source runs and VG once it is off, so it is
* never below VG, x or its own drains whatever VIN does. Steps: A joins x to VG through XP2,
* B joins the well to x, C lets go of VG, D starts the source; release runs them backwards.
* x is pulled to sl while XP2 is off, because it must stay below both VIN and VG. XP2 and SX
* have an NMOS beside them so that they still conduct while VG and x are near 0.
XP2 vg stage_a_n x well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=24 as=24 pd=44.8 ps=44.8
XP2N vg stage_a x vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5.2 ps=5.2
XNX x stage_a_n sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=1.62 ps=1.62
XSX well stage_b_n x well sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=7.2 ps=7.2
XSXN well stage_b x vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=4.2 ps=4.2
XSB well stage_c vg well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=6 as=6 pd=12.4 ps=12.4
* While VIN rises from 0 and nothing conducts, x and the well only follow their capacitance,
* so the well is coupled to VIN more strongly than x is. XCWL is kept small because the well
* must follow every pump step on VG through SB.
XCWL well vin sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCX x vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends
