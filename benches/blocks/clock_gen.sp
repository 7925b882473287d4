* clock_gen block bench
.include {root}/cells/clock_gen.spice
.include {root}/cells/comparator.spice

.option reltol=3e-4
.param vlset=1.82
.param period=200n

* SUPPLY AND CLOCK
Vvl vl 0 {vlset}
Vclk clk_source 0 pulse(0 {vclk} 50n 1n 1n 99n {period})
Rclk clk_source clk 1k

* DEVICE UNDER TEST
Xgen vl 0 clk clk_cmp phi1 phi1b phi2 phi2b clock_gen

* PHASE LOADS
* level-shifter inputs of the pump, 150 fF each, with ammeters to split off their charge
Vm1 phi1 load1 0
Vm1b phi1b load1b 0
Vm2 phi2 load2 0
Vm2b phi2b load2b 0
XL1 load1 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XL1b load1b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XL2 load2 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XL2b load2b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* LEVEL-SHIFTER INPUTS
* Each phase also drives a w=4 l=0.5 thick NMOS whose drain swings 0 to 4.5 V, as the pump's
* and clamp's shifters do, so its gate charge is thrown back onto the phase on every edge.
Vshift shift 0 4.5
XSN1 shift1b phi1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSN1b shift1 phi1b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSP1 shift1b shift1 shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XSP1b shift1 shift1b shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XSN2 shift2b phi2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSN2b shift2 phi2b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSP2 shift2b shift2 shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XSP2b shift2 shift2b shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04

* COMPARATOR LOAD
Vref_source ref_source 0 {vref}
Rref ref_source vref 10k
Vfb_source fb_source 0 1.19
Rfb fb_source vfb 40k
Xcmp vl 0 vfb vref clk_cmp phi2 phi2b up upb comparator
XLu up 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XLub upb 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* the clamp's decision shifter
XSNU shiftub up 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSNUb shiftu upb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSPU shiftub shiftu shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XSPUb shiftu shiftub shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
* start from a down decision, so that an up at the end shows the comparator working
.ic v(xcmp.up_hold)=0 v(xcmp.copy)=0

.control
set num_threads=1
set filetype=binary

* REGULATION
tran 0.05n 2.4u 0 0.05n
write clock_regulation.raw
let vh = 0.91
meas tran dead_21 trig v(phi2) val=vh fall=1 td=1.2u targ v(phi1) val=vh rise=1 td=1.2u
meas tran dead_12 trig v(phi1) val=vh fall=1 td=1.2u targ v(phi2) val=vh rise=1 td=1.2u
meas tran dead_b21 trig v(phi2b) val=vh rise=1 td=1.2u targ v(phi1b) val=vh fall=1 td=1.2u
meas tran dead_b12 trig v(phi1b) val=vh rise=1 td=1.2u targ v(phi2b) val=vh fall=1 td=1.2u
meas tran high1 trig v(phi1) val=vh rise=1 td=1.2u targ v(phi1) val=vh fall=1 td=1.2u
meas tran high2 trig v(phi2) val=vh rise=1 td=1.3u targ v(phi2) val=vh fall=1 td=1.3u
meas tran strobe trig v(phi2) val=vh rise=1 td=1.3u targ v(clk_cmp) val=vh rise=1 td=1.3u
meas tran lead trig v(clk_cmp) val=vh fall=1 td=1.3u targ v(phi2) val=vh fall=1 td=1.3u
meas tran ivl avg i(Vvl) from=1.2u to=2.2u
meas tran up_end find v(up) at=2.35u
meas tran charge1 integ i(Vm1) from=1.2u to=1.3u
meas tran charge1b integ i(Vm1b) from=1.3u to=1.4u
meas tran charge2 integ i(Vm2) from=1.3u to=1.4u
meas tran charge2b integ i(Vm2b) from=1.2u to=1.3u
let dead_12_ns = dead_12*1e9
let dead_21_ns = dead_21*1e9
let dead_b12_ns = dead_b12*1e9
let dead_b21_ns = dead_b21*1e9
let phi1_high_ns = high1*1e9
let phi2_high_ns = high2*1e9
let strobe_delay_ns = strobe*1e9
let strobe_lead_ns = lead*1e9
let ivl_ua = -ivl*1e6
let ivl_load_ua = (charge1 + charge1b + charge2 + charge2b)/2e-7*1e6
let ivl_core_ua = ivl_ua - ivl_load_ua
echo "dead_12_ns = $&dead_12_ns"
echo "dead_21_ns = $&dead_21_ns"
echo "dead_b12_ns = $&dead_b12_ns"
echo "dead_b21_ns = $&dead_b21_ns"
echo "phi1_high_ns = $&phi1_high_ns"
echo "phi2_high_ns = $&phi2_high_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "ivl_ua = $&ivl_ua"
echo "ivl_load_ua = $&ivl_load_ua"
echo "ivl_core_ua = $&ivl_core_ua"
echo "up_end_v = $&up_end"
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp clock_regulation.raw --case regulation --within xgen. --within xcmp.

* margins again at the row benches' time step, where trapezoidal ringing on fast
* nodes shows as overshoot
tran 1n 2.4u 0 5n
write clock_regulation_rows.raw
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp clock_regulation_rows.raw --case regulation_row_step --within xgen. --within xcmp.

* START-UP SUPPLY
* VL of 1.1 V is where the loop takes over at the lowest battery voltage, with vfb on
* the divider ratio of it and so far below vref
alter Vvl dc = 1.1
alter Vfb_source dc = 0.724
tran 0.05n 2.4u 0 0.05n
write clock_low.raw
let vh = 0.55
meas tran low_dead_21 trig v(phi2) val=vh fall=1 td=1.2u targ v(phi1) val=vh rise=1 td=1.2u
meas tran low_dead_12 trig v(phi1) val=vh fall=1 td=1.2u targ v(phi2) val=vh rise=1 td=1.2u
meas tran low_strobe trig v(phi2) val=vh rise=1 td=1.3u targ v(clk_cmp) val=vh rise=1 td=1.3u
meas tran low_lead trig v(clk_cmp) val=vh fall=1 td=1.3u targ v(phi2) val=vh fall=1 td=1.3u
meas tran low_ivl avg i(Vvl) from=1.2u to=2.2u
meas tran low_up_end find v(up) at=2.35u
let low_dead_12_ns = low_dead_12*1e9
let low_dead_21_ns = low_dead_21*1e9
let low_strobe_delay_ns = low_strobe*1e9
let low_strobe_lead_ns = low_lead*1e9
let low_ivl_ua = -low_ivl*1e6
echo "low_dead_12_ns = $&low_dead_12_ns"
echo "low_dead_21_ns = $&low_dead_21_ns"
echo "low_strobe_delay_ns = $&low_strobe_delay_ns"
echo "low_strobe_lead_ns = $&low_strobe_lead_ns"
echo "low_ivl_ua = $&low_ivl_ua"
echo "low_up_end_v = $&low_up_end"
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp clock_low.raw --case low_supply --within xgen. --within xcmp.
tran 1n 2.4u 0 5n
write clock_low_rows.raw
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp clock_low_rows.raw --case low_supply_row_step --within xgen. --within xcmp.
.endc
.end
