startup_ramp: VIN ramped from 0 in 100 us, every node from 0, no initial condition
.include cells/letdown_rail.spice
.include benches/common/rail.spice
vin vin 0 pwl(0 0 100u {vdd})

* BACKGROUND LOAD
* 18 kOhm draws 100 uA at 1.8 V; an ideal sink would pull the unpowered rail below vss
rbg vout 0 18k

* VOUT enters its window near 90 us at typical. The run pauses when VOUT first passes 1.62 V and
* goes on until 20 us (100 clock periods) after that or after the ramp's end, whichever is later,
* to show VOUT staying; it runs to 200 us if VOUT never enters, past the row's 180 us. The
* measurement refuses a settling time with less than 20 us after it. Only the rail's main nets
* are saved, because margins are read in the start-up bench.
.control
set num_threads=1
set filetype=binary
save v(vout) v(vin) v(xdut.vg) v(xdut.vl) v(xdut.up)
stop when v(vout) > 1.62
tran 1n 200u 0 5n
let t_enter = time[length(time) - 1]
if t_enter < 199e-6
  let t_hold = t_enter + 20e-6
  if t_enter < 100e-6
    let t_hold = 120e-6
  end
  delete all
  stop when time > $&t_hold
  resume
end
rusage tranpoints
write startup_ramp.raw
.endc
.end
