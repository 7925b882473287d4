static: settled VOUT, limit cycle and quiescent current at 100 uA
.include cells/letdown_rail.spice
.include benches/common/rail.spice
.include benches/common/preset.spice
vin vin 0 dc {vdd}
ibg vout 0 dc 100u

.control
set num_threads=1
save v(vout) v(xdut.vg) v(xdut.vl) v(xdut.up) i(vin)
tran 1n 20u 0 5n
set wr_singlescale
set wr_vecnames
wrdata static.dat v(vout) v(xdut.vg) v(xdut.vl) v(xdut.up) i(vin)
.endc
.end
