startup_ramp: VIN ramped from 0 in 100 us, every node from 0, no initial condition
.include cells/letdown_rail.spice
.include benches/common/rail.spice
vin vin 0 pwl(0 0 100u {vdd})

* BACKGROUND LOAD
* 18 kOhm draws 100 uA at 1.8 V; an ideal sink would pull the unpowered rail below vss
rbg vout 0 18k

* VOUT enters its window near 90 us at typical, and 150 us shows it staying there. Only the
* rail's main nets are saved, because margins are read in the start-up bench.
.control
set num_threads=1
set filetype=binary
save v(vout) v(vin) v(xdut.vg) v(xdut.vl) v(xdut.up)
tran 1n 150u 0 5n
write startup_ramp.raw
.endc
.end
