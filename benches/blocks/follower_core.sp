follower_core block bench: DC curve, gate charge, AC path from VIN, held-gate burst
.include {root}/cells/follower_core.spice
.include {root}/cells/output_cap.spice

.param ib=250u
.param iload=100u

* DUT
xf vin vg vout vl 0 follower_core
xc vout 0 output_cap
vin vin 0 dc {vdd} ac 1
* gate held through 1 GOhm so that it floats on CG above 1 Hz
vgs vgset 0 dc 3.0
rg vgset vg 1g
cload vout 0 50p
iib vout 0 dc {ib}
ibg vout 0 dc {iload}
ivl vl 0 dc 39u
iburst vout 0 dc 0 pulse(0 10m 1u 1n 1n 1n 20n 100)
istep vout 0 dc 0

.control
set num_threads=1
save v(vout) v(vg) v(vl) v(vgset)

* DC CURVE
* VG for VOUT = 1.82 V at 350 uA
dc vgs 2.2 3.6 0.005
meas dc vg_set find v(vgset) when v(vout)=1.82
meas dc vl_at_set find v(vl) when v(vout)=1.82
let slope = deriv(v(vout))
meas dc gain_set find slope when v(vout)=1.82
set follower_gain = "$&gain_set"
let offset = 1000*(1.82 - vl_at_set)
set vg_set = "$&vg_set"
set vout_minus_vl_mv = "$&offset"
alter vgs dc = $vg_set
op
let v_lo = v(vout)
set v_lo = "$&v_lo"
alter ibg dc = 10m
op
let droop = 1000*($v_lo - v(vout))
let efold = droop/ln(10.35/0.35)
set droop_dc_mv = "$&droop"
set efold_mv = "$&efold"
alter ibg dc = 100u
echo "vg_set = $vg_set"
echo "vout_minus_vl_mv = $vout_minus_vl_mv"
echo "droop_dc_mv = $droop_dc_mv"
echo "efold_mv = $efold_mv"
echo "follower_gain = $follower_gain"

* AC FROM VIN
* 5 mA load, gate floating on CG
alter ibg dc = 5m
ac dec 5 100k 10meg
meas ac g1m find vdb(vout) at=1meg
let rej_db = -g1m
echo "rejection_held_db = $&rej_db"
meas ac vg1m find vdb(vg) at=1meg
echo "vg_from_vin_db = $&vg1m"

* OUTPUT CONDUCTANCE PATH ALONE
* gate held by the bench source
alter rg = 1m
ac dec 5 100k 10meg
meas ac gds1m find vdb(vout) at=1meg
let rej_gds = -gds1m
echo "rejection_gds_db = $&rej_gds"
alter rg = 1g
alter ibg dc = 100u

* HELD-GATE BURST
* 1 us settle, 100 pulses, 1 us recovery
tran 0.1n 3.2u 0 0.2n
meas tran vout_pre avg v(vout) from=0.8u to=1u
meas tran vout_min min v(vout) from=1u to=3.1u
meas tran vout_max max v(vout) from=1u to=3.2u
meas tran vg_pre avg v(vg) from=0.8u to=1u
meas tran vg_min min v(vg) from=1u to=3.1u
let burst_droop_mv = 1000*(vout_pre - vout_min)
let burst_rise_mv = 1000*(vout_max - vout_pre)
let gate_sag_mv = 1000*(vg_pre - vg_min)
echo "burst_droop_mv = $&burst_droop_mv"
echo "burst_rise_mv = $&burst_rise_mv"
echo "gate_sag_mv = $&gate_sag_mv"
echo "vout_pre = $&vout_pre"

* HELD-GATE LOAD STEP
* 10 mA applied in 1 ns and held. The gate sags through Cgs and nothing restores it here, so the
* minimum is the DC droop plus the whole sag, which the loop only starts to win back in the rows.
alter @iburst[pulse] = [ 0 0 1u 1n 1n 1n 20n 100 ]
alter @istep[pulse] = [ 0 10m 1u 1n 1n 10u 20u 1 ]
tran 0.1n 4u 0 0.2n
meas tran step_pre avg v(vout) from=0.8u to=1u
meas tran step_min min v(vout) from=1u to=4u
let step_droop_mv = 1000*(step_pre - step_min)
echo "step_droop_mv = $&step_droop_mv"
.endc
.end
