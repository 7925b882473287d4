.subckt comparator vl vss vfb vref clk_cmp phi2 phi2b up upb

* INPUT FILTER
* Equal caps on both inputs, so the kickback of the pair moves vfb and vref alike
XCF vfb vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCR vref vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* STRONGARM LATCH
* input pair 10/1 per side for a 3-sigma pair offset near 6.7 mV, tail and cross-coupled
* devices 1 um at minimum length for a sub-nanosecond decision
XTAIL tail clk_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2
XIN1 sense1 vfb tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=12.4 ps=12.4
XIN2 sense2 vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=12.4 ps=12.4
XLN1 outa outb sense1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2
XLN2 outb outa sense2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2
XLP1 outa outb vl vl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2
XLP2 outb outa vl vl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2

* reset, minimum devices with a 140 ns reset phase
XRA outa clk_cmp vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XRB outb clk_cmp vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XRS1 sense1 clk_cmp vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XRS2 sense2 clk_cmp vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62

* SET-RESET LATCH
* The inverters keep the load on outa and outb independent of the latch state. Latch gates
* driven straight from outa and outb load the two sides unequally, which gave about 6 mV
* of hysteresis. NOR latch on the inverted outputs, minimum logic with series PMOS doubled.
XIAP set_down outa vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XIAN set_down outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XIBP set_up outb vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XIBN set_up outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62

XDPA down_stack set_up vl vl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XDPB down_hold up_hold down_stack vl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XDNA down_hold set_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XDNB down_hold up_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XUPA up_stack set_down vl vl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XUPB up_hold down_hold up_stack vl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XUNA up_hold set_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XUNB up_hold down_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62

* COPY LATCH
* transparent while phi2 is low, holding while phi2 is high, minimum devices
XTIN up_hold phi2b copy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XTIP up_hold phi2 copy vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XCIP copy_n copy vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XCIN copy_n copy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XKP keep copy_n vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XKN keep copy_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XTKN keep phi2 copy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XTKP keep phi2b copy vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62

* OUTPUT DRIVERS
* 20 fF level-shifter inputs
XUBP upb copy vl vl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XUBN upb copy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XUOP up copy_n vl vl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XUON up copy_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
.ends
