model blocks: capacitances of the core at VIN, VG held near its settled value

* DUT
xcore vin vg vout vl 0 follower_core
xcap vout 0 output_cap
xbias vl sink 0 nbias bias
xdiv vl vfb 0 divider

vvin vin 0 dc {vdd} ac 0
vvg vg 0 dc {vg_start} ac 0
vvout vout 0 dc 1.8 ac 0
vsense vout sink 0

* AC AT 1 MHZ
* Each row excites one node and reads the others' displacement currents; VOUT runs from 1.95 V
* down to 1.55 V so that MN's current spans the background and the burst.
.control
foreach level 1.95 1.9 1.85 1.8 1.75 1.7 1.65 1.6 1.55
  alter vvout dc = $level
  op
  let current = i(vvout) + i(vsense)
  echo "current $level $&current"
  alter @vvin[acmag] = 0
  alter @vvout[acmag] = 0
  alter @vvg[acmag] = 1
  ac lin 1 1meg 1meg
  let cgg = -imag(i(vvg))/(2*pi*1e6)
  let cgo = imag(i(vvout))/(2*pi*1e6)
  echo "gate $level $&cgg $&cgo"
  alter @vvg[acmag] = 0
  alter @vvout[acmag] = 1
  ac lin 1 1meg 1meg
  let coo = -imag(i(vvout))/(2*pi*1e6)
  let cog = imag(i(vvg))/(2*pi*1e6)
  echo "output $level $&coo $&cog"
  alter @vvout[acmag] = 0
  alter @vvin[acmag] = 1
  ac lin 1 1meg 1meg
  let cgd = imag(i(vvg))/(2*pi*1e6)
  let cod = imag(i(vvout))/(2*pi*1e6)
  echo "supply $level $&cgd $&cod"
  destroy all
end
.endc
.end
