.subckt comparator vl vss vfb vref clk_cmp phi2 phi2b up upb

* INPUT CAPACITORS
* equal MIM on both inputs (about 1.07 pF), so the pair's kickback moves vfb and vref alike
XCF vfb vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCR vref vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* STRONGARM LATCH
* 8/1 input pair for a 3-sigma pair offset near 5.3 mV. The 2 um tail lets the
* tail node fall slowly, which keeps the pair's channel charge from lifting
* sense1 and sense2 far above VL and lengthens the integration.
XTAIL tail clk_cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XIN1 sense1 vfb tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=2.32 as=2.32 pd=10.4 ps=10.4
XIN2 sense2 vref tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=2.32 as=2.32 pd=10.4 ps=10.4
XLN1 outa outb sense1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.2 ps=2.2
XLN2 outb outa sense2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.2 ps=2.2
XLP1 outa outb vl vl sky130_fd_pr__pfet_01v8 w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.2 ps=2.2
XLP2 outb outa vl vl sky130_fd_pr__pfet_01v8 w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.2 ps=2.2

* RESET
* Only outa and outb are reset. sense1 and sense2 recharge through XLN1 and
* XLN2 to about VL - VT, because a PMOS reset there let the channel charge lift
* them to VL plus a diode drop, beyond the VDS rating of the pair.
XRA outa clk_cmp vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XRB outb clk_cmp vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62

* OUTPUT INVERTERS
* Equal loads on outa and outb. Driving the set-reset latch directly gave the
* StrongARM a memory, because the latch's input capacitance follows its state.
XIAN decide_down outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XIAP decide_down outa vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XIBN decide_up outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XIBP decide_up outb vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
* about 20 fF of MIM on each node from here on, so that no edge outruns the row benches'
* trapezoidal step, where the hold latch rang 0.16 V past VL
XCDD decide_down vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCDU decide_up vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* SET-RESET LATCH
* Cross-coupled inverters with ratioed set and reset pull-downs; a decision pulls one side
* low and the pair holds it while both decisions are low. No series stack, so every latch
* node is driven at all times.
XHUP up_hold down_hold vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XHUN up_hold down_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XHDP down_hold up_hold vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XHDN down_hold up_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XSET down_hold decide_up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.04 ps=2.04
XRST up_hold decide_down vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.04 ps=2.04
XCHU up_hold vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCHD down_hold vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* COPY LATCH
* transparent while phi2 is low, so up and upb move only after phi2 falls
XTAN copy phi2b up_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XTAP copy phi2 up_hold vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XCIN copy_n copy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XCIP copy_n copy vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XKIN keep copy_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XKIP keep copy_n vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XTBN copy phi2 keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XTBP copy phi2b keep vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XCCP copy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCCN copy_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCKP keep vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* OUTPUT DRIVERS
* 20 fF level-shifter inputs
XOUN up copy_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XOUP up copy_n vl vl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.04 ps=2.04
XOBN upb copy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.62 ps=1.62
XOBP upb copy vl vl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.04 ps=2.04
.ends
