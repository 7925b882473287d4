* comparator block bench
.include {root}/cells/comparator.spice
.include {root}/cells/clock_gen.spice
.include {root}/cells/divider.spice

.param period=200n

* SUPPLY RAMP
* 1 mV of VL per clock period across 1.824 V plus and minus 20 mV, up and then down
Vramp vl_source 0 pwl(0 1.804 1u 1.804 9u 1.844 9.4u 1.844 17.4u 1.804 17.6u 1.804)
Rvl vl_source vl 10
Xdiv vl vfb 0 divider

* REFERENCE
Vref_source ref_source 0 {vref}
Rref ref_source vref 10k

* CLOCK
Vclk clk_source 0 pulse(0 {vclk} 50n 1n 1n 99n {period})
Rclk clk_source clk 1k
Xgen vl 0 clk clk_cmp phi1 phi1b phi2 phi2b clock_gen
XL1 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XL1b phi1b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XL2 phi2 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XL2b phi2b 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* DEVICE UNDER TEST
Xcmp vl 0 vfb vref clk_cmp phi2 phi2b up upb comparator
XLu up 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XLub upb 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ic v(xcmp.down_hold)=0 v(xcmp.copy_n)=0

* The default tolerance lets the latch resolve a few millivolts the wrong way, so it is tightened.
.options reltol=1e-4

* both latch outputs sit at VL in reset, so their sum marks the decision
Bsum decision 0 v = v(xcmp.outa) + v(xcmp.outb)

.save v(vl) v(vfb) v(vref) v(clk_cmp) v(phi2) v(up) v(upb) v(decision)

.control
tran 0.05n 17.6u 0 0.1n
let vh = 0.91

* RAMP UP: up to down
meas tran t_down when v(up)=vh fall=1 td=1u
let t_stop = t_down
meas tran t_strobe_down when v(clk_cmp)=vh rise=last from=1u to=$&t_stop
let t_sample = t_strobe_down - 1n
meas tran vfb_down find v(vfb) at=$&t_sample
meas tran vl_down find v(vl) at=$&t_sample
let t_start = t_strobe_down
meas tran decide_down trig at=$&t_start targ v(decision) val=2.73 fall=1 td=$&t_start

* RAMP DOWN: down to up
meas tran t_up when v(up)=vh rise=1 td=9.2u
let t_stop = t_up
meas tran t_strobe_up when v(clk_cmp)=vh rise=last from=9.2u to=$&t_stop
let t_sample = t_strobe_up - 1n
meas tran vfb_up find v(vfb) at=$&t_sample
meas tran vl_up find v(vl) at=$&t_sample

* LARGE INPUT
* first strobe after settling, vfb about 13 mV below vref
meas tran decide_large trig v(clk_cmp) val=vh rise=1 td=1u targ v(decision) val=2.73 fall=1 td=1u

* extra flips on one ramp would mean the decision chatters near the trip point
let t_down_again = 0
let t_up_again = 0
meas tran t_down_again when v(up)=vh fall=2 td=1u
meas tran t_up_again when v(up)=vh rise=2 td=9.2u

let trip_vfb_rising_mv = (vfb_down - 1.2)*1e3
let trip_vfb_falling_mv = (vfb_up - 1.2)*1e3
let trip_vl_rising_mv = (vl_down - 1.824)*1e3
let trip_vl_falling_mv = (vl_up - 1.824)*1e3
let decision_flip_ns = decide_down*1e9
let decision_large_ns = decide_large*1e9
let chatter_rising = t_down_again gt 0
let chatter_falling = t_up_again gt 0
echo "trip_vfb_rising_mv = $&trip_vfb_rising_mv"
echo "trip_vfb_falling_mv = $&trip_vfb_falling_mv"
echo "trip_vl_rising_mv = $&trip_vl_rising_mv"
echo "trip_vl_falling_mv = $&trip_vl_falling_mv"
echo "decision_large_ns = $&decision_large_ns"
echo "decision_flip_ns = $&decision_flip_ns"
echo "chatter_rising = $&chatter_rising"
echo "chatter_falling = $&chatter_falling"
.endc
.end
