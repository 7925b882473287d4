comparator input offset under mismatch
.include {root}/cells/clock_gen.spice
.include {root}/cells/comparator.spice

* SUPPLY
VL supply 0 {vref*38/25}
RVL supply vl 10

* INPUTS
* vfb ramps 0.5 mV per clock period from 10 mV below vref to 10 mV above and back, through the
* same 10 kOhm as vref so that kickback lands alike on both
VREF reference 0 {vref}
RREF reference vref 10k
VFB feedback 0 pwl(0 {vref-0.010} 1u {vref-0.010} 9u {vref+0.010} 17u {vref-0.010})
RFB feedback vfb 10k

* CLOCK
VCLK clock 0 pulse(0 {vclk} 0 1n 1n 99n 200n)
RCLK clock clk 1k
Xclock vl 0 clk clk_cmp phi1 phi1b phi2 phi2b clock_gen
Xcomparator vl 0 vfb vref clk_cmp phi2 phi2b up upb comparator

* LOADS
CP1 phi1 0 150f
CP1B phi1b 0 150f
CP2 phi2 0 150f
CP2B phi2b 0 150f
CUP up 0 20f
CUPB upb 0 20f

.save v(vl) v(vfb) v(vref) v(feedback) v(reference) v(clk_cmp) v(up)

.control
set num_threads=1
tran 0.1n 17u 0 0.2n
let half = 0.5*v(vl)[0]
let input = v(feedback) - v(reference)

* up falls once vfb passes vref plus the offset on the way up, and rises again on the way down
meas tran flip_rising when v(up)=$&half fall=1 from=1.2u
meas tran flip_falling when v(up)=$&half rise=1 from=9u
meas tran strobe_rising when v(clk_cmp)=$&half rise=last to=$&flip_rising
meas tran strobe_falling when v(clk_cmp)=$&half rise=last to=$&flip_falling
let at_rising = strobe_rising - 1n
let at_falling = strobe_falling - 1n
meas tran input_rising find input at=$&at_rising
meas tran input_falling find input at=$&at_falling
let offset_mv = 500*(input_rising + input_falling)
let hysteresis_mv = 1000*(input_rising - input_falling)
print offset_mv hysteresis_mv
.endc
.end
