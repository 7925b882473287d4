startup block bench: held-VG source current, released leakage, re-arm, power-up ramp on the follower core
.include {root}/cells/startup.spice
.include {root}/cells/follower_core.spice
.include {root}/cells/divider.spice
.include {root}/cells/output_cap.spice
.option reltol=3e-4

* SUPPLY
* battery ramps from 0 in 10 us through 1 Ohm
vbat bat 0 pwl(0 0 10u {vdd})
rbat bat vin 1

* VL AT 0, VG HELD
* VG stays at 0 while VIN ramps, then moves to its test value through 100 Ohm
vl0 vl0s 0 dc 0
rl0 vl0s vl0 1k
vma vin vina 0
xa vina vga vl0 0 startup
vga vgas 0 pwl(0 0 10u 0 14u 1.0)
rga vgas vga 100
vmb vin vinb 0
xb vinb vgb vl0 0 startup
vgb vgbs 0 pwl(0 0 10u 0 14u 2.0)
rgb vgbs vgb 100
vmc vin vinc 0
xc vinc vgc vl0 0 startup
vgc vgcs 0 pwl(0 0 10u 0 14u {vdd-0.5})
rgc vgcs vgc 100

* VL AT 1.8 V, VG HELD
* VG moves to VIN - 0.5 V while VL is still 0; VL then rises and ripples, and VG stays (xd)
* or is pumped to VIN + 0.6 V (xe)
vl18 vl18s 0 pwl(0 0 20u 0 22u 1.8)
* 20 mV of 5 MHz loop ripple from 25 us
vrip vl18r vl18s sin(0 0.02 5meg 25u)
rl18 vl18r vl18 1k
vmd vin vind 0
xd vind vgd vl18 0 startup
vgd vgds 0 pwl(0 0 10u 0 14u {vdd-0.5})
rgd vgds vgd 100
vme vin vine 0
xe vine vge vl18 0 startup
vge vges 0 pwl(0 0 10u 0 14u {vdd-0.5} 30u {vdd-0.5} 40u {vdd+0.6})
rge vges vge 100

* RE-ARM
* VG moves to 2 V with VL at 0; VL rises to 1.8 V, falls back to 0.6 V and returns
vlr vlrs 0 pwl(0 0 20u 0 22u 1.8 35u 1.8 37u 0.6 47u 0.6 49u 1.8)
rlr vlrs vlre 1k
vmf vin vinf 0
xr vinf vgf vlre 0 startup
vgf vgfs 0 pwl(0 0 10u 0 14u 2.0)
rgf vgfs vgf 100

* RAMP ON THE FOLLOWER CORE
* VL carries the divider and a 20 uA replica-sink stand-in, VOUT a 350 uA sink;
* both sinks mirror a bench reference that is present from t = 0
vmr vin vinr 0
xs vinr vgr vlr 0 startup
xf vin vgr voutr vlr 0 follower_core
xdiv vlr vfbr 0 divider
xco voutr 0 output_cap
vsinks sinks 0 dc 5
isref sinks nsref 20u
xnsref nsref nsref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2
xnsvl vlr nsref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2
xnsout voutr nsref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=70 l=2 nf=14
+ ad=42 as=42 pd=86.8 ps=86.8

.control
set num_threads=1
set filetype=binary
option method=gear
tran 10n 60u 0 20n uic
write startup_block.raw

* HELD VG, VL AT 0
meas tran i_vg_1v0 avg i(vga) from=25u to=30u
meas tran i_vg_2v0 avg i(vgb) from=25u to=30u
meas tran i_vg_top avg i(vgc) from=25u to=30u
let i_vg_1v0_ua = 1e6*i_vg_1v0
let i_vg_2v0_ua = 1e6*i_vg_2v0
let i_vg_top_ua = 1e6*i_vg_top
echo "i_vg_1v0_ua = $&i_vg_1v0_ua"
echo "i_vg_2v0_ua = $&i_vg_2v0_ua"
echo "i_vg_vin_minus_0v5_ua = $&i_vg_top_ua"

* RELEASED, VL AT 1.8 V
meas tran i_off avg i(vmd) from=50u to=60u
meas tran i_vin_e avg i(vme) from=50u to=60u
meas tran i_vg_e avg i(vge) from=50u to=60u
meas tran well_e find v(xe.well) at=60u
meas tran vge_end find v(vge) at=60u
let i_vin_off_ua = 1e6*i_off
let i_rev_na = -1e9*i_vin_e
let i_vg_leak_na = -1e9*i_vg_e
echo "i_vin_off_ua = $&i_vin_off_ua"
echo "i_rev_na = $&i_rev_na"
echo "i_vg_leak_na = $&i_vg_leak_na"
echo "vg_pumped = $&vge_end"
echo "well_pumped = $&well_e"

* RE-ARM
meas tran i_rearm_first avg i(vgf) from=15u to=20u
meas tran i_rearm_off avg i(vgf) from=30u to=35u
meas tran i_rearm_low avg i(vgf) from=42u to=47u
meas tran i_rearm_back avg i(vgf) from=55u to=60u
let i_rearm_first_ua = 1e6*i_rearm_first
let i_rearm_off_ua = 1e6*i_rearm_off
let i_rearm_low_ua = 1e6*i_rearm_low
let i_rearm_back_ua = 1e6*i_rearm_back
echo "i_rearm_first_ua = $&i_rearm_first_ua"
echo "i_rearm_released_ua = $&i_rearm_off_ua"
echo "i_rearm_vl_low_ua = $&i_rearm_low_ua"
echo "i_rearm_released_again_ua = $&i_rearm_back_ua"

* RAMP
meas tran vl_max max v(vlr) from=0 to=60u
meas tran t_rel when v(xs.stage_e)=1.2 fall=1
meas tran vg_rel find v(vgr) at=$&t_rel
meas tran vl_rel find v(vlr) at=$&t_rel
meas tran vin_rel find v(vin) at=$&t_rel
meas tran vg_end find v(vgr) at=60u
meas tran vl_end find v(vlr) at=60u
meas tran vout_end find v(voutr) at=60u
meas tran i_peak max i(vmr) from=0 to=$&t_rel
meas tran i_after avg i(vmr) from=50u to=60u
let t_release_us = 1e6*t_rel
let i_start_peak_ua = 1e6*i_peak
let i_after_ua = 1e6*i_after
let vg_headroom = vin_rel - vg_rel
echo "vl_max = $&vl_max"
echo "t_release_us = $&t_release_us"
echo "vg_release = $&vg_rel"
echo "vl_release = $&vl_rel"
echo "vin_minus_vg_release = $&vg_headroom"
echo "vg_end = $&vg_end"
echo "vl_end = $&vl_end"
echo "vout_end = $&vout_end"
echo "i_vin_peak_ua = $&i_start_peak_ua"
echo "i_vin_after_ua = $&i_after_ua"

* DEVICE MARGINS
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp startup_block.raw

* released and idle from 50 us, with VL rippling (xd) and on the follower core (xs)
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp startup_block.raw --case idle --within xd. --within xs. --start 50e-6
.endc
.end
