model blocks: follower and replica curves and the main sink, VIN from 2.7 to 4.5 V

* DUT
xcore vin vg vout vl 0 follower_core
xbias vl sink 0 nbias bias
xdiv vl vfb 0 divider

vvin vin 0 dc {vdd}
vvg vg 0 dc 3.0
vvout vout 0 dc 1.8
vsense vout sink 0

* SWEEPS
* VL is left to the replica and its static load, so the same sweep gives both curves
.control
save v(vg) v(vl) i(vvout) i(vsense)
set wr_singlescale
set wr_vecnames
foreach supply 2.7 3.0 3.3 3.6 3.9 4.2 4.5
  alter vvin dc = $supply
  dc vvout 1.4 2.0 0.01 vvg 2.0 3.6 0.02
  wrdata follower_$supply v(vg) v(vl) i(vvout) i(vsense)
  destroy
end
.endc
.end
