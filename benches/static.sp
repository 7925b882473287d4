static: settled VOUT, limit cycle and quiescent current at 100 uA
.include cells/letdown_rail.spice
.include benches/common/rail.spice
.include benches/common/preset.spice
vin vin 0 dc {vdd}
ibg vout 0 dc 100u

* LENGTH
* The figures are read over the last 4 us of the run. A loop that took both decisions, each for at
* least a quarter of the time, in 3 to 5 us and again in 6 to 10 us has settled from the preset, so
* the run stops at 10 us; otherwise it goes on to 20 us, which a loop with 0.1 V of VG to slew
* (a divider tap one segment off) needs. The measurement refuses a window in which the loop still
* slews or took either decision for less than a fifth of the time, so the quarter here keeps a run
* that stops at 10 us clear of that refusal.
.control
set num_threads=1
save v(vout) v(xdut.vg) v(xdut.vl) v(xdut.up) i(vin)
stop when time > 10u
tran 1n 20u 0 5n
meas tran vl_mid avg v(xdut.vl) from=3u to=10u
meas tran up_early avg v(xdut.up) from=3u to=5u
meas tran up_late avg v(xdut.up) from=6u to=10u
let early = up_early / vl_mid
let late = up_late / vl_mid
if early < 0.25 | early > 0.75 | late < 0.25 | late > 0.75
  delete all
  resume
end
rusage tranpoints
set wr_singlescale
set wr_vecnames
wrdata static.dat v(vout) v(xdut.vg) v(xdut.vl) v(xdut.up) i(vin)
.endc
.end
