comparator block bench
.option reltol=3e-4
.include {root}/cells/divider.spice
.include {root}/cells/clock_gen.spice
.include {root}/cells/comparator.spice

* SUPPLY RAMP
* VL holds for 1 us, rises 30 mV over 12 us (0.5 mV per clock period) and falls back
VRAMP supply 0 pwl(0 1.809 1u 1.809 13u 1.839 25u 1.809)
RVL supply vl 10
Xdivider vl vfb 0 divider

* REFERENCE
VREF reference 0 {vref}
RREF reference vref 10k

* CLOCK
VCLK clock 0 pulse(0 {vclk} 0 1n 1n 99n 200n)
RCLK clock clk 1k
Xclock vl 0 clk clk_cmp phi1 phi1b phi2 phi2b clock_gen

* COMPARATOR UNDER TEST
Xcomparator vl 0 vfb vref clk_cmp phi2 phi2b up upb comparator

* IDEAL DRIVE
* same cell with zero-impedance inputs, at the divider's ideal ratio of the ramp
EIDEAL vfb_ideal 0 supply 0 0.657894737
VIDEAL vref_ideal 0 {vref}
Xideal vl 0 vfb_ideal vref_ideal clk_cmp phi2 phi2b up_ideal upb_ideal comparator

* LOADS
CP1 phi1 0 150f
CP1B phi1b 0 150f
CP2 phi2 0 150f
CP2B phi2b 0 150f
CUP up 0 20f
CUPB upb 0 20f
CUPI up_ideal 0 20f
CUPBI upb_ideal 0 20f

* LEVEL-SHIFTER INPUTS
* w=4 l=0.5 thick NMOS with drains swinging 0 to 4.5 V, as in the pump (phases) and the
* clamp (decision), so their gate charge comes back on every edge
VSHIFT shift 0 4.5
XSN2 shift2b phi2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSN2B shift2 phi2b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSP2 shift2b shift2 shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XSP2B shift2 shift2b shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XSNU shiftub up 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSNUB shiftu upb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSPU shiftub shiftu shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XSPUB shiftu shiftub shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62
XSNI shiftib up_ideal 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSNIB shifti upb_ideal 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=5.2 ps=5.2
XSPI shiftib shifti shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.04 ps=2.04
XSPIB shifti shiftib shift shift sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=1.62 ps=1.62

.save v(supply) v(vl) v(vfb) v(vref) v(vfb_ideal) v(clk_cmp) v(up) v(up_ideal)
+ v(xcomparator.outa) v(xcomparator.outb)

.control
set num_threads=1
* the ramp runs at the default tolerance to keep it short; margins are read at 3e-4 below
option reltol=1e-3
tran 0.05n 25u 0 0.2n
let half = 0.5*v(vl)[0]
let split = abs(v(xcomparator.outa) - v(xcomparator.outb))

* deciding strobes: up falls on the rising ramp and rises on the falling ramp
meas tran flip_rising when v(up)=$&half fall=1 from=1u
meas tran flip_falling when v(up)=$&half rise=1 from=13u
meas tran ideal_rising when v(up_ideal)=$&half fall=1 from=1u
meas tran ideal_falling when v(up_ideal)=$&half rise=1 from=13u
meas tran strobe_rising when v(clk_cmp)=$&half rise=last to=$&flip_rising
meas tran strobe_falling when v(clk_cmp)=$&half rise=last to=$&flip_falling
meas tran ideal_strobe_rise when v(clk_cmp)=$&half rise=last to=$&ideal_rising
meas tran ideal_strobe_fall when v(clk_cmp)=$&half rise=last to=$&ideal_falling

* inputs 1 ns ahead of each deciding strobe
let at_rising = strobe_rising - 1n
let at_falling = strobe_falling - 1n
let at_ideal_rising = ideal_strobe_rise - 1n
let at_ideal_falling = ideal_strobe_fall - 1n
meas tran vfb_rising find v(vfb) at=$&at_rising
meas tran vfb_falling find v(vfb) at=$&at_falling
meas tran vl_rising find v(vl) at=$&at_rising
meas tran vl_falling find v(vl) at=$&at_falling
meas tran ideal_vfb_rising find v(vfb_ideal) at=$&at_ideal_rising
meas tran ideal_vfb_falling find v(vfb_ideal) at=$&at_ideal_falling
meas tran split_rising when split=$&half rise=1 from=$&strobe_rising
meas tran split_falling when split=$&half rise=1 from=$&strobe_falling

* trip_vfb is the pin voltage, trip_dc the divider's own value VL*25/38, which
* leaves out what is left of the previous kickbacks
let trip_vfb_rising_mv = (vfb_rising - 1.2)*1e3
let trip_vfb_falling_mv = (vfb_falling - 1.2)*1e3
let trip_dc_rising_mv = (vl_rising*25/38 - 1.2)*1e3
let trip_dc_falling_mv = (vl_falling*25/38 - 1.2)*1e3
let trip_ideal_rising_mv = (ideal_vfb_rising - 1.2)*1e3
let trip_ideal_falling_mv = (ideal_vfb_falling - 1.2)*1e3
let error_vfb_rising_mv = trip_vfb_rising_mv - trip_ideal_rising_mv
let error_vfb_falling_mv = trip_vfb_falling_mv - trip_ideal_falling_mv
let error_dc_rising_mv = trip_dc_rising_mv - trip_ideal_rising_mv
let error_dc_falling_mv = trip_dc_falling_mv - trip_ideal_falling_mv
let decision_rising_ns = (split_rising - strobe_rising)*1e9
let decision_falling_ns = (split_falling - strobe_falling)*1e9
print trip_vfb_rising_mv trip_vfb_falling_mv trip_dc_rising_mv trip_dc_falling_mv
print trip_ideal_rising_mv trip_ideal_falling_mv
print error_vfb_rising_mv error_vfb_falling_mv error_dc_rising_mv error_dc_falling_mv
print decision_rising_ns decision_falling_ns

* DEVICE MARGINS
* every net saved over the first 3 us of the same ramp, where the decisions settle
save all
set filetype=binary
option reltol=3e-4
tran 0.05n 3u 0 0.2n
write comparator_block.raw
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp comparator_block.raw --case ramp --within xcomparator. --within xideal. --within xclock.

* again at the row benches' time step, where trapezoidal ringing on fast nodes shows
tran 1n 3u 0 5n
write comparator_rows.raw
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp comparator_rows.raw --case row_step --within xcomparator. --within xideal. --within xclock.
.endc
.end
