vin_step: VOUT and device margins through VIN steps across the battery range, 1 us each way
.include cells/letdown_rail.spice
.include benches/common/rail.spice
.include benches/common/preset.spice
.include benches/common/save_nets.spice
ibg vout 0 dc 100u

* SUPPLY STEPS
* from {vdd} to the other end of 2.7 to 4.5 V at 6 us and back at 12 us, 1 us ramps
vin vin 0 pwl(0 {vdd} 6u {vdd} 7u {7.2-vdd} 12u {7.2-vdd} 13u {vdd})

.control
set num_threads=1
set filetype=binary
tran 1n 18u 0 5n
rusage tranpoints
write vin_step.raw
.endc
.end
