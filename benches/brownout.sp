brownout: VIN sags from a settled {vdd} to 1.5 V for 20 us and returns
.include cells/letdown_rail.spice
.include benches/common/rail.spice
.include benches/common/preset.spice
ibg vout 0 dc 100u

* BROWN-OUT
* 1 us ramps, VIN back at {vdd} from 28 us
vin vin 0 pwl(0 {vdd} 6u {vdd} 7u 1.5 27u 1.5 28u {vdd})

.control
set num_threads=1
set filetype=binary
save v(vout) v(vin) v(xdut.vg) v(xdut.vl) v(xdut.up)
tran 1n 110u 0 5n
rusage tranpoints
write brownout.raw
.endc
.end
