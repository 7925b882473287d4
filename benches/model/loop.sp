model blocks: the loop with its reference stepped up, down and back

* DUT
xcore vin vg vout vl 0 follower_core
xcap vout 0 output_cap
xbias vl vout 0 nbias bias
xdiv vl vfb 0 divider
xcmp vl 0 vfb vref clk_cmp phi2 phi2b up upb comparator
xclk vl 0 clk clk_cmp phi1 phi1b phi2 phi2b clock_gen
xclamp vin 0 vg up upb nbias vclamp clamp
xpump vin vg 0 vclamp phi1 phi1b phi2 phi2b pump

vin vin 0 dc {vdd}
cload vout 0 50p
ibg vout 0 dc 100u

* REFERENCE AND CLOCK
* 100 mV above the reference from 1 to 3 us forces up decisions, 100 mV below from 3 to 5 us
* down decisions, and the loop then runs free
vrefsrc vrefsrc 0 pwl(0 {vref} 1u {vref} 1.001u {vref+0.1} 3u {vref+0.1} 3.001u {vref-0.1}
+ 5u {vref-0.1} 5.001u {vref})
rref vrefsrc vref 10k
vclksrc clksrc 0 pulse(0 {vclk} 0 1n 1n 99n 200n)
rclk clksrc clk 1k

* GATE PRESET
vgpre vgpre 0 dc {vg_start}
spre vgpre vg presetctl 0 presetsw
vpresetctl presetctl 0 pwl(0 1 1u 1 1.01u 0)
.model presetsw sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
save v(vout) v(vg) v(vl) v(up) v(clk_cmp) i(vin)
tran 1n 10u 0 5n
rusage tranpoints
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(vout) v(vg) v(vl) v(up) v(clk_cmp) i(vin)
.endc
.end
