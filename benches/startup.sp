startup: VIN ramped from 0 in 10 us, every node from 0, no initial condition
.include cells/letdown_rail.spice
.include benches/common/rail.spice
vin vin 0 pwl(0 0 10u {vdd})

.control
set num_threads=1
save all
set filetype=binary
tran 1n 120u 0 4n
write startup.raw
.endc
.end
