startup: VIN ramped from 0 in 10 us, every node from 0, no initial condition
.include cells/letdown_rail.spice
.include benches/common/rail.spice
.include benches/common/save_nets.spice
vin vin 0 pwl(0 0 10u {vdd})

* BACKGROUND LOAD
* 18 kOhm draws 100 uA at 1.8 V; an ideal sink would pull the unpowered rail below vss
rbg vout 0 18k

* LENGTH
* The run stops 20 us (100 clock periods) after VOUT first enters its window. If VOUT left the
* window again in those 20 us it goes on to 100 us, the row's 80 us plus the 20 us that the
* measurement asks to see after the settling time.
.control
set num_threads=1
set filetype=binary
stop when v(vout) > 1.62
tran 1n 100u 0 5n
let t_in = time[length(time) - 1]
if t_in < 99.9u
  let t_hold = t_in + 20u
  delete all
  stop when time > $&t_hold
  resume
  meas tran hold_min min v(vout) from=$&t_in to=$&t_hold
  meas tran hold_max max v(vout) from=$&t_in to=$&t_hold
  if hold_min < 1.62 | hold_max > 1.98
    delete all
    resume
  end
end
rusage tranpoints
write startup.raw
.endc
.end
