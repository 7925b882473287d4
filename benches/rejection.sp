rejection: 1 MHz on VIN to VOUT at 5 mA, in transient
.include cells/letdown_rail.spice
.include benches/common/rail.spice
.include benches/common/preset.spice

* SUPPLY RIPPLE
* 100 mV amplitude at 1 MHz from the start, so that the loop settles with it
vin vin 0 dc {vdd} sin({vdd} 0.1 1meg)
iload vout 0 dc 5m

.control
set num_threads=1
save v(vout) v(vin) v(xdut.vg) v(xdut.vl) v(xdut.up)
tran 1n 16.2u 0 5n
rusage tranpoints
set wr_singlescale
set wr_vecnames
wrdata rejection.dat v(vout) v(vin) v(xdut.vg) v(xdut.vl) v(xdut.up)
.endc
.end
