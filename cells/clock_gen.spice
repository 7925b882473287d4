.subckt clock_gen vl vss clk clk_cmp phi1 phi1b phi2 phi2b

* CLOCK INPUT
* The pin reaches 1.98 V, above the thin-oxide rating, and its 1 ns edges kick the drains of
* any MOS input past their rails, all the more while VL is still low. A poly divider passes
* 0.9 of the pin to a thin inverter instead, so the pin meets only resistors.
XRCT clk clock_in vss sky130_fd_pr__res_high_po w=0.35 l=50
XRCB clock_in vss vss sky130_fd_pr__res_high_po w=0.35 l=450
XIP clock_inv clock_in vl vl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XIN clock_inv clock_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XBP clock_buf clock_inv vl vl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XBN clock_buf clock_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
* About 20 fF of MIM on each fast logic node of the cell. A node that settles far faster than the
* row benches' time step rang up to 0.12 V past its rail under their trapezoidal integration,
* and with these capacitors its edges take a few hundred ps and no longer ring.
XCIV clock_inv vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBF clock_buf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* PHASE 1 GATE
* Minimum logic, series NMOS doubled. The stack node is held at VL by XS1K whenever the
* lower NMOS is off, so a falling input cannot kick it below vss.
XS1PA set1 clock_buf vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XS1PB set1 clear2 vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XS1NA set1 clock_buf stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XS1NB stack1 clear2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XS1K stack1 clear2 vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XCS1 set1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK1 stack1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* PHASE 2 GATE
XS2PA set2 clock_inv vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XS2PB set2 clear1 vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XS2NA set2 clock_inv stack2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XS2NB stack2 clear1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.04 ps=2.04
XS2K stack2 clear1 vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XCS2 set2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK2 stack2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* PHASE 1 DRIVERS
* 150 fF loads, last stage sized for edges under 1 ns at tt; the predrivers are wide
* enough to hold their nodes against the Miller kick of the output pair
XD1P drive1 set1 vl vl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.46 ps=2.46
XD1N drive1 set1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.83 ps=1.83
XE1P drive1n drive1 vl vl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.46 ps=2.46
XE1N drive1n drive1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.83 ps=1.83
XCD1 drive1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCE1 drive1n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XO1P phi1 drive1n vl vl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=3.2 ps=3.2
XO1N phi1 drive1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2
XO1BP phi1b drive1 vl vl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=3.2 ps=3.2
XO1BN phi1b drive1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2

* PHASE 2 DRIVERS
XD2P drive2 set2 vl vl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.46 ps=2.46
XD2N drive2 set2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.83 ps=1.83
XE2P drive2n drive2 vl vl sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.46 ps=2.46
XE2N drive2n drive2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.83 ps=1.83
XCD2 drive2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCE2 drive2n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XO2P phi2 drive2n vl vl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=3.2 ps=3.2
XO2N phi2 drive2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2
XO2BP phi2b drive2 vl vl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=3.2 ps=3.2
XO2BN phi2b drive2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2

* DEAD TIME DELAYS
* The feedback is taken from the loaded phase pins, so a phase can only start after the
* other one has really fallen. Narrow poly keeps the switched capacitance low.
XR1A phi1 late1a vss sky130_fd_pr__res_high_po w=0.35 l=195
XR1B late1a late1 vss sky130_fd_pr__res_high_po w=0.35 l=195
XR2A phi2 late2a vss sky130_fd_pr__res_high_po w=0.35 l=195
XR2B late2a late2 vss sky130_fd_pr__res_high_po w=0.35 l=195

* Single short devices, so that no stack node floats. A long device held its output through
* its channel charge while the slow input crossed, and clear1 rose 60 mV above VL.
XL1P clear1 late1 vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XL1N clear1 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XL2P clear2 late2 vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XL2N clear2 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XCL1 clear1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCL2 clear2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* STROBE RAMP
* The ramp is precharged to VL while clk is high and falls through the poly string from the
* clk falling edge. Starting at the clock rather than at phi2 keeps the slow dead time of a
* low VL out of the strobe delay.
XRDP ramp_drive clock_inv vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XRDN ramp_drive clock_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XRS1 ramp_drive ramp1 vss sky130_fd_pr__res_high_po w=0.35 l=121
XRS2 ramp1 ramp2 vss sky130_fd_pr__res_high_po w=0.35 l=121
XRS3 ramp2 ramp3 vss sky130_fd_pr__res_high_po w=0.35 l=121
XRS4 ramp3 ramp4 vss sky130_fd_pr__res_high_po w=0.35 l=121
XRS5 ramp4 ramp5 vss sky130_fd_pr__res_high_po w=0.35 l=121
XRS6 ramp5 ramp6 vss sky130_fd_pr__res_high_po w=0.35 l=121
XRS7 ramp6 ramp7 vss sky130_fd_pr__res_high_po w=0.35 l=121
XRS8 ramp7 ramp8 vss sky130_fd_pr__res_high_po w=0.35 l=121
XRS9 ramp8 ramp9 vss sky130_fd_pr__res_high_po w=0.35 l=121
XRS10 ramp9 ramp vss sky130_fd_pr__res_high_po w=0.35 l=121
XRP ramp clock_inv vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
* XRC holds most of the ramp capacitance because the poly parasitic spreads 19 % with corner
XRC vss ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=3.2 ps=3.2

* STROBE SENSE
* Ratioed stage: XSN holds sense low until the ramp drops near the NMOS threshold. The trip
* level follows VT rather than VL/2, so at low VL it moves up and the strobe comes earlier.
* The load runs only during phase 2. XLR1 and XLR2 cap its current near 1 uA at 1.8 V but
* drop little at the 0.2 uA it gets at VL of 1.1 V, where a plain long load was too weak.
* XSN is long for a steadier threshold, XSF latches sense once it rises, and the inverter
* is skewed low to catch the slow rise.
XSN sense ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.62 ps=1.62
XSE sense_load drive2n vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XLR1 sense_load load_mid vss sky130_fd_pr__res_high_po w=0.35 l=160
XLR2 load_mid load_source vss sky130_fd_pr__res_high_po w=0.35 l=160
XSL sense vss load_source vl sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.62 ps=1.62
XSF sense sense_n sense_load vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XMP sense_n sense vl vl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.62 ps=1.62
XMN sense_n sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2
XCSN sense_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* STROBE GATE
* set2 ends the strobe ahead of phi2 falling, PMOS doubled for the series pair
XCPA strobe_p set2 vl vl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2
XCPB clk_cmp sense_n strobe_p vl sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.2 ps=2.2
XCNA clk_cmp set2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
XCNB clk_cmp sense_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.62 ps=1.62
* Keep the strobe capacitors small. 50 fF on clk_cmp with 30 fF on sense_n put VL 12 mV
* higher in the whole loop, although the comparator bench showed no change.
XCST clk_cmp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
