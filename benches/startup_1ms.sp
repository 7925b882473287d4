startup_1ms: VIN ramped from 0 in 1 ms, every node from 0, no initial condition
.include cells/letdown_rail.spice
.include benches/common/rail.spice
vin vin 0 pwl(0 0 1m {vdd})

* BACKGROUND LOAD
* 18 kOhm draws 100 uA at 1.8 V, as in the start-up bench
rbg vout 0 18k

.control
set num_threads=1
set filetype=binary
save v(vout) v(vin) v(xdut.vg) v(xdut.vl) v(xdut.up)
tran 1n 1.08m 0 5n
rusage tranpoints
write startup_1ms.raw
.endc
.end
