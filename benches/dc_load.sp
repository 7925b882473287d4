dc_load: VOUT at 10 mA DC, read after the loop has restored the gate
.include cells/letdown_rail.spice
.include benches/common/rail.spice
.include benches/common/preset.spice
vin vin 0 dc {vdd}
ibg vout 0 dc 100u

* LOAD STEP
* 100 uA to 10 mA at 6 us, read from 11 us
istep vout 0 dc 0 pwl(0 0 6u 0 6.001u 9.9m)

.control
set num_threads=1
save v(vout) v(xdut.vg) v(xdut.vl) v(xdut.up) i(vin)
tran 1n 13u 0 5n
rusage tranpoints
set wr_singlescale
set wr_vecnames
wrdata dc_load.dat v(vout) v(xdut.vg) v(xdut.vl) v(xdut.up) i(vin)
.endc
.end
