replica against main follower under mismatch
.include {root}/cells/follower_core.spice

* DUT
* both sources sunk at the same current density, gate on a fixed level
xf vin vg vout vl 0 follower_core
vin vin 0 dc {vdd}
vg vg 0 dc {vref*38/25 + 1.2}
iout vout 0 dc 350u
ivl vl 0 dc {350u*2780/25000}

.control
set num_threads=1
op
let replica_offset_mv = 1000*(v(vout) - v(vl))
print replica_offset_mv
.endc
.end
