burst: VOUT window through 100 pulses of 10 mA from a settled 100 uA
.include cells/letdown_rail.spice
.include benches/common/rail.spice
.include benches/common/preset.spice
vin vin 0 dc {vdd}
ibg vout 0 dc 100u

* BURST
* 10 mA trapezoids, 1 ns edges, 1 ns at peak, every 20 ns, 100 pulses from 6 us
iburst vout 0 dc 0 pulse(0 10m 6u 1n 1n 1n 20n 100)

.control
set num_threads=1
save v(vout) v(xdut.vg) v(xdut.vl) v(xdut.up) i(vin)
tran 1n 9u 0 5n
rusage tranpoints
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(vout) v(xdut.vg) v(xdut.vl) v(xdut.up) i(vin)
.endc
.end
