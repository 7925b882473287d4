startup: VIN ramped from 0 in 10 us, every node from 0, no initial condition
.include cells/letdown_rail.spice
.include benches/common/rail.spice
.include benches/common/save_nets.spice
vin vin 0 pwl(0 0 10u {vdd})

* BACKGROUND LOAD
* 18 kOhm draws 100 uA at 1.8 V; an ideal sink would pull the unpowered rail below vss
rbg vout 0 18k

.control
set num_threads=1
set filetype=binary
tran 1n 120u 0 5n
write startup.raw
.endc
.end
