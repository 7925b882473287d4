startup: VIN ramped from 0 in 10 us, every node from 0, no initial condition
.include cells/letdown_rail.spice
.include benches/common/rail.spice
.include benches/common/save_nets.spice
vin vin 0 pwl(0 0 10u {vdd})

* BACKGROUND LOAD
* 18 kOhm draws 100 uA at 1.8 V; an ideal sink would pull the unpowered rail below vss
rbg vout 0 18k

* LENGTH
* The start-up rows allow VOUT 80 us to settle, and the measurement refuses a settling time with less
* than 20 us (100 clock periods) after it. At 2.7 V, where VOUT settles latest (78 us at slow_cold),
* the run goes to 120 us, so that margins are also read through 40 us of regulation; at 3.6 and
* 4.5 V, where it settles by 25 us, to 100 us. Cut at 100 us, the 120 us runs of the clean-clone CI
* run of 2026-12-22 gave the same least margin and count of devices below zero at 3.6 and 4.5 V at
* every corner; at 2.7 V, slow_cold, one more device fell below zero after 100 us.
.csparam tstop = {vdd < 3 ? 120e-6 : 100e-6}
.control
set num_threads=1
set filetype=binary
tran 1n $&tstop 0 5n
rusage tranpoints
write startup.raw
.endc
.end
