load_step: VOUT and device margins through a 10 mA load applied and released in 1 ns
.include cells/letdown_rail.spice
.include benches/common/rail.spice
.include benches/common/preset.spice
.include benches/common/save_nets.spice
vin vin 0 dc {vdd}
ibg vout 0 dc 100u

* LOAD STEP
* 10 mA on at 6 us and off at 12 us, 1 ns edges
istep vout 0 dc 0 pwl(0 0 6u 0 6.001u 10m 12u 10m 12.001u 0)

.control
set num_threads=1
set filetype=binary
tran 1n 18u 0 5n
rusage tranpoints
write load_step.raw
.endc
.end
