core: 1 MHz from VIN to VOUT through the follower core alone, gate held by CG
.include cells/follower_core.spice

* DUT
xdut vin vg vout vl 0 follower_core
vin vin 0 dc {vdd} ac 1 sin({vdd} 0.1 1meg)

* GATE BIAS
* 1 GOhm from the settled VG, so that above 1 Hz only CG holds the gate
vgs vgset 0 dc 3.0
rg vgset vg 1g

* LOADS
* 50 pF of core, 195 pF for output_cap, 5 mA; VL carries the replica's share
cload vout 0 50p
cdec vout 0 195p
iload vout 0 dc 5m
ivl vl 0 dc 40u

* AC HOLDS
* released (1 GOhm) except in the capacitance run
vouth vouth 0 dc 0
routh vouth vout 1g
vlh vlh 0 dc 0
rlh vlh vl 1g

.control
set num_threads=1

* GATE SETTING
* VG for VOUT = 1.8 V at 5 mA
dc vgs 2.2 3.8 0.005
meas dc vg_set find v(vgset) when v(vout)=1.8
set vg_set = "$&vg_set"
alter vgs dc = $vg_set
op
let vout_op = v(vout)
let vl_op = v(vl)
set vout_op = "$&vout_op"
set vl_op = "$&vl_op"
echo "vg_set = $vg_set"
echo "vl_op = $vl_op"

* VIN TO VG CAPACITANCE
* gate, VOUT and VL held at their operating points, so the gate holder carries only VIN's charge
alter vouth dc = $vout_op
alter vlh dc = $vl_op
alter rg = 1m
alter routh = 1m
alter rlh = 1m
ac lin 1 1meg 1meg
let cin_ff = 1e15*abs(imag(i(vgs)))/(2*pi*1e6)
echo "cin_vg_ff = $&cin_ff"
alter rg = 1g
alter routh = 1g
alter rlh = 1g

* RIPPLE
* 2 us to settle, then ten whole periods
save v(vin) v(vout) v(vg)
tran 2n 12u 0 2n
rusage tranpoints
set wr_singlescale
set wr_vecnames
wrdata core.dat v(vin) v(vout) v(vg)
.endc
.end
