startup slow-ramp bench: release on the follower core with VIN ramped in 100 us and in 1 ms
.include {root}/cells/startup.spice
.include {root}/cells/follower_core.spice
.include {root}/cells/divider.spice
.include {root}/cells/output_cap.spice
.option reltol=3e-4

* SUPPLIES
* batteries behind a load switch and a charger, each through 1 Ohm
vbata bata 0 pwl(0 0 100u {vdd})
rbata bata vina 1
vbatb batb 0 pwl(0 0 1m {vdd})
rbatb batb vinb 1

* 100 US RAMP
* VL carries the divider and a 20 uA replica-sink stand-in, VOUT a 350 uA sink; both
* sinks mirror a bench reference that is present from t = 0
vma vina vinsa 0
xsa vinsa vga vla 0 startup
xfa vina vga vouta vla 0 follower_core
xdiva vla vfba 0 divider
xcoa vouta 0 output_cap
xnsvla vla nsref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2
xnsouta vouta nsref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=70 l=2 nf=14
+ ad=42 as=42 pd=86.8 ps=86.8

* 1 MS RAMP
vmb vinb vinsb 0
xsb vinsb vgb vlb 0 startup
xfb vinb vgb voutb vlb 0 follower_core
xdivb vlb vfbb 0 divider
xcob voutb 0 output_cap
xnsvlb vlb nsref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2
xnsoutb voutb nsref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=70 l=2 nf=14
+ ad=42 as=42 pd=86.8 ps=86.8

* SINK REFERENCE
vsinks sinks 0 dc 5
isref sinks nsref 40u
xnsref nsref nsref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2
+ ad=4.8 as=4.8 pd=10.4 ps=10.4

.control
set num_threads=1
set filetype=binary
option method=gear
tran 50n 1.05m 0 200n uic
write startup_ramp_block.raw

* 100 US RAMP
meas tran ta_rel when v(xsa.stage_e)=1.2 fall=1
meas tran vla_rel find v(vla) at=$&ta_rel
meas tran vga_rel find v(vga) at=$&ta_rel
meas tran vina_rel find v(vina) at=$&ta_rel
meas tran vla_end find v(vla) at=1.05m
meas tran vla_max max v(vla) from=0 to=1.05m
meas tran ia_after avg i(vma) from=0.9m to=1.05m
let ramp100_release_us = 1e6*ta_rel
let ramp100_vin_minus_vg = vina_rel - vga_rel
let ramp100_i_after_ua = 1e6*ia_after
echo "ramp100_release_us = $&ramp100_release_us"
echo "ramp100_vl_release = $&vla_rel"
echo "ramp100_vin_release = $&vina_rel"
echo "ramp100_vin_minus_vg_release = $&ramp100_vin_minus_vg"
echo "ramp100_vl_max = $&vla_max"
echo "ramp100_vl_end = $&vla_end"
echo "ramp100_i_vin_after_ua = $&ramp100_i_after_ua"

* 1 MS RAMP
meas tran tb_rel when v(xsb.stage_e)=1.2 fall=1 from=0.2m
meas tran vlb_rel find v(vlb) at=$&tb_rel
meas tran vgb_rel find v(vgb) at=$&tb_rel
meas tran vinb_rel find v(vinb) at=$&tb_rel
meas tran vlb_end find v(vlb) at=1.05m
meas tran vlb_max max v(vlb) from=0 to=1.05m
let ramp1m_release_us = 1e6*tb_rel
let ramp1m_vin_minus_vg = vinb_rel - vgb_rel
echo "ramp1m_release_us = $&ramp1m_release_us"
echo "ramp1m_vl_release = $&vlb_rel"
echo "ramp1m_vin_release = $&vinb_rel"
echo "ramp1m_vin_minus_vg_release = $&ramp1m_vin_minus_vg"
echo "ramp1m_vl_max = $&vlb_max"
echo "ramp1m_vl_end = $&vlb_end"

* DEVICE MARGINS
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp startup_ramp_block.raw
.endc
.end
