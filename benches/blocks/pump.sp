letdown-rail clamp and pump block bench
.include {root}/cells/follower_core.spice
.include {root}/cells/clamp.spice
.include {root}/cells/pump.spice

* TIMING
* dead time follows the clock corner: 3 ns fast, 5 ns typical, 12 ns slow
.param period=200n start=1u
.param dead={vclk > 1.9 ? 3n : (vclk > 1.7 ? 5n : 12n)}
.param high={period/2-dead}
.param vphase={vclk}
.csparam high={high}
.csparam vphase={vphase}

* SUPPLIES
* the clamp and pump have their own VIN source so that their current can be measured
Vmain vmain 0 {vdd}
Vgate vgate 0 {vdd}

* GATE NODE
Xcore vmain vg vout vl 0 follower_core
Iout vout 0 350u
Ivl vl 0 40u

* VG PRESET
* VG is held at its corner start value until 0.4 us and then left floating
Bpreset vg_preset 0 v = temper > 50 ? 2.6 : (temper < 0 ? 2.9 : 3.0)
Spreset vg vg_preset preset 0 preset_switch
Vpreset preset 0 pulse(1 0 0.4u 1n 1n 1 2)
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e14

* CAPACITANCE PROBES
* 2 pC into VG and 0.1 pC into a copy of the pump capacitor, before the clock starts
Ivg_probe 0 vg pulse(0 10u 0.6u 1n 1n 199n 10)
Icp_probe 0 cp_probe pulse(0 1u 0.6u 1n 1n 99n 10)
Xcp_probe cp_probe 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
Rcp_probe cp_probe 0 1e12

* BIAS STAND-IN
Ibias vmain bias_feed 5u
Xrbias bias_feed nbias 0 sky130_fd_pr__res_high_po w=1 l=10
Xnbias nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=5.2 ps=5.2

* PHASES
Vphi1 phi1_source 0 pulse(0 {vphase} {start} 1n 1n {high-1n} {period})
Vphi1b phi1b_source 0 pulse({vphase} 0 {start} 1n 1n {high-1n} {period})
Vphi2 phi2_source 0 pulse(0 {vphase} {start+period/2} 1n 1n {high-1n} {period})
Vphi2b phi2b_source 0 pulse({vphase} 0 {start+period/2} 1n 1n {high-1n} {period})
Rphi1 phi1_source phi1 1k
Rphi1b phi1b_source phi1b 1k
Rphi2 phi2_source phi2 1k
Rphi2b phi2b_source phi2b 1k
Cphi1 phi1 0 150f
Cphi1b phi1b 0 150f
Cphi2 phi2 0 150f
Cphi2b phi2b 0 150f

* DECISIONS
* cycles 0-9 alternate, 10-29 up, 30-49 down, 50-69 alternate; edges sit in the dead time after phi2
Vup up_source 0 pwl(
+ 0 {vphase}
+ {start+1*period-dead/2-0.5n} {vphase}
+ {start+1*period-dead/2+0.5n} 0
+ {start+2*period-dead/2-0.5n} 0
+ {start+2*period-dead/2+0.5n} {vphase}
+ {start+3*period-dead/2-0.5n} {vphase}
+ {start+3*period-dead/2+0.5n} 0
+ {start+4*period-dead/2-0.5n} 0
+ {start+4*period-dead/2+0.5n} {vphase}
+ {start+5*period-dead/2-0.5n} {vphase}
+ {start+5*period-dead/2+0.5n} 0
+ {start+6*period-dead/2-0.5n} 0
+ {start+6*period-dead/2+0.5n} {vphase}
+ {start+7*period-dead/2-0.5n} {vphase}
+ {start+7*period-dead/2+0.5n} 0
+ {start+8*period-dead/2-0.5n} 0
+ {start+8*period-dead/2+0.5n} {vphase}
+ {start+9*period-dead/2-0.5n} {vphase}
+ {start+9*period-dead/2+0.5n} 0
+ {start+10*period-dead/2-0.5n} 0
+ {start+10*period-dead/2+0.5n} {vphase}
+ {start+30*period-dead/2-0.5n} {vphase}
+ {start+30*period-dead/2+0.5n} 0
+ {start+50*period-dead/2-0.5n} 0
+ {start+50*period-dead/2+0.5n} {vphase}
+ {start+51*period-dead/2-0.5n} {vphase}
+ {start+51*period-dead/2+0.5n} 0
+ {start+52*period-dead/2-0.5n} 0
+ {start+52*period-dead/2+0.5n} {vphase}
+ {start+53*period-dead/2-0.5n} {vphase}
+ {start+53*period-dead/2+0.5n} 0
+ {start+54*period-dead/2-0.5n} 0
+ {start+54*period-dead/2+0.5n} {vphase}
+ {start+55*period-dead/2-0.5n} {vphase}
+ {start+55*period-dead/2+0.5n} 0
+ {start+56*period-dead/2-0.5n} 0
+ {start+56*period-dead/2+0.5n} {vphase}
+ {start+57*period-dead/2-0.5n} {vphase}
+ {start+57*period-dead/2+0.5n} 0
+ {start+58*period-dead/2-0.5n} 0
+ {start+58*period-dead/2+0.5n} {vphase}
+ {start+59*period-dead/2-0.5n} {vphase}
+ {start+59*period-dead/2+0.5n} 0
+ {start+60*period-dead/2-0.5n} 0
+ {start+60*period-dead/2+0.5n} {vphase}
+ {start+61*period-dead/2-0.5n} {vphase}
+ {start+61*period-dead/2+0.5n} 0
+ {start+62*period-dead/2-0.5n} 0
+ {start+62*period-dead/2+0.5n} {vphase}
+ {start+63*period-dead/2-0.5n} {vphase}
+ {start+63*period-dead/2+0.5n} 0
+ {start+64*period-dead/2-0.5n} 0
+ {start+64*period-dead/2+0.5n} {vphase}
+ {start+65*period-dead/2-0.5n} {vphase}
+ {start+65*period-dead/2+0.5n} 0
+ {start+66*period-dead/2-0.5n} 0
+ {start+66*period-dead/2+0.5n} {vphase}
+ {start+67*period-dead/2-0.5n} {vphase}
+ {start+67*period-dead/2+0.5n} 0
+ {start+68*period-dead/2-0.5n} 0
+ {start+68*period-dead/2+0.5n} {vphase}
+ {start+69*period-dead/2-0.5n} {vphase}
+ {start+69*period-dead/2+0.5n} 0)
Bupb upb_source 0 v = {vphase} - v(up_source)
Rup up_source up 1k
Rupb upb_source upb 1k
Cup up 0 20f
Cupb upb 0 20f

* BLOCKS
* the sense sources give the clamp's load on VG, the pump's draw from vclamp and its own VIN current
Vvg_sense vg vg_clamp 0
Xclamp vgate 0 vg_clamp up upb nbias vclamp clamp
Vpump_sense vclamp vclamp_pump 0
Vpump_supply vgate vpump_vin 0
Xpump vpump_vin vg 0 vclamp_pump phi1 phi1b phi2 phi2b pump

* gear, because trapezoidal integration stopped on a timestep too small at slow_cold
.options reltol=1e-4 method=gear

* SAVED NETS
* every net of a rated device, for the margin readout; this section and the i_well loop
* are written by python3 -m letdown.bench_saves from the cells
.save v(bias_feed) v(cp_probe) v(nbias) v(phi2) v(phi2b) v(up)
.save v(upb) v(vclamp) v(vclamp_pump) v(vg) v(vg_clamp) v(vgate)
.save v(vl) v(vmain) v(vout) v(vpump_vin) v(xclamp.da) v(xclamp.db)
.save v(xclamp.dhold) v(xclamp.dm) v(xclamp.dnd) v(xclamp.dnf) v(xclamp.dnmid) v(xclamp.dt)
.save v(xclamp.pb) v(xclamp.sd) v(xclamp.sdb) v(xclamp.sdbg) v(xclamp.sdbi) v(xclamp.sdg)
.save v(xclamp.sh) v(xclamp.shx) v(xclamp.sl) v(xclamp.su) v(xclamp.sub) v(xclamp.subg)
.save v(xclamp.subi) v(xclamp.sug) v(xclamp.t1) v(xclamp.t2) v(xclamp.ua) v(xclamp.ub)
.save v(xclamp.uhold) v(xclamp.upbg) v(xclamp.upd) v(xclamp.upf) v(xclamp.upg) v(xclamp.upmid)
.save v(xclamp.ut) v(xclamp.xu) v(xclamp.xub) v(xclamp.xubg) v(xclamp.xug) v(xpump.a1)
.save v(xpump.b1) v(xpump.b2) v(xpump.bh) v(xpump.bor) v(xpump.bot) v(xpump.c1)
.save v(xpump.c2) v(xpump.c3) v(xpump.c4) v(xpump.c5) v(xpump.f2) v(xpump.f2b)
.save v(xpump.g3) v(xpump.hold) v(xpump.ka) v(xpump.kd) v(xpump.kick) v(xpump.lift)
.save v(xpump.liftb) v(xpump.liftx) v(xpump.lor) v(xpump.lx) v(xpump.q1) v(xpump.sb)
.save v(xpump.set) v(xpump.sh) v(xpump.sl) v(xpump.sn) v(xpump.snor) v(xpump.sp)
.save v(xpump.t2n) v(xpump.t2p) v(xpump.top) v(xpump.vw) v(xpump.wgate) v(xpump.wn)
.save v(xpump.wor) v(xpump.x2) v(xpump.x2b) v(xpump.xor)
.save i(vgate) i(vvg_sense) i(vpump_sense) i(vpump_supply)
.save @m.xclamp.xula.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xula.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xulb.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xulb.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xup.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xup.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xdbp.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xdbp.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xdt.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xdt.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xdmp.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xdmp.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xdp.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xdp.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xlp1.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xlp1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xlp2.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xlp2.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xlk8.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xlk8.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xlp7.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xlp7.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xlp8.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xlp8.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xlp9.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xlp9.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xlk11.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xlk11.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xlp10.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xlp10.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xlp11.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xlp11.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xlp12.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xlp12.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xsup.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xsup.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xclamp.xsdp.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xclamp.xsdp.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xbl.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xbl.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp1.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp2.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp2.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp3.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp3.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp4.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp4.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp5.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp5.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp6.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp6.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp7.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp7.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp8.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp8.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp9.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp9.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp10.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp10.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp11.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp11.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp28.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp28.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp29.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp29.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp12.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp12.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp13.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp13.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp14.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp14.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp22.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp22.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xpka.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xpka.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xpkd.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xpkd.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp26.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp26.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp27.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp27.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp16.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp16.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp17.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp17.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp18.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp18.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp19.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp19.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp20.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp20.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp21.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp21.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp23.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp23.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp24.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp24.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xp25.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xp25.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xplx.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xplx.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xpbh1.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xpbh1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xpbh2.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xpbh2.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.xpump.xb2.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xpump.xb2.msky130_fd_pr__pfet_g5v0d10v5[ibs]

.control
tran 0.1n 15.1u 0 0.1n

* RATINGS
set filetype=binary
write pump.raw
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp pump.raw

* CAPACITANCES
meas tran vg_before find v(vg) at=0.55u
meas tran vg_after find v(vg) at=0.85u
meas tran cp_before find v(cp_probe) at=0.55u
meas tran cp_after find v(cp_probe) at=0.75u
let c_vg = 2e-12/(vg_after - vg_before)
let c_p = 1e-13/(cp_after - cp_before)

* CLAMP LEVELS
* end of phi1 in the last held cycle of each run
let t_up = 1e-6 + 29*200e-9 + high - 1e-9
let t_down = 1e-6 + 49*200e-9 + high - 1e-9
meas tran vclamp_up find v(vclamp) at=$&t_up
meas tran vclamp_down find v(vclamp) at=$&t_down
let t_up = t_up + 100e-9
let t_down = t_down + 100e-9
meas tran lift_up find v(vclamp) at=$&t_up
meas tran lift_down find v(vclamp) at=$&t_down
let t_up = t_up + 39*200e-9 - 100e-9
let t_down = t_down + 20*200e-9 - 100e-9
meas tran alt_up find v(vclamp) at=$&t_up
meas tran alt_down find v(vclamp) at=$&t_down
let t_up = t_up + 100e-9
let t_down = t_down + 100e-9
meas tran alt_up_lift find v(vclamp) at=$&t_up
meas tran alt_down_lift find v(vclamp) at=$&t_down

* TOP PLATE AND ITS WELL
let top_over = v(xpump.top) - v(vg)
meas tran top_max max top_over from=3u to=15u
let well_room = v(xpump.vw) - v(xpump.top)
meas tran well_room_min min well_room from=1u to=15u
let well_room = v(xpump.vw) - v(vg)
meas tran well_vg_min min well_room from=1u to=15u
meas tran well_vg_max max well_room from=1u to=15u
let stress = abs(v(xpump.top) - v(xpump.bot))
meas tran mim_max max stress from=1u to=15u

* WELLS ON VIN
let i_well = -1
foreach device xclamp.xula xclamp.xulb xclamp.xup xclamp.xdbp xclamp.xdt xclamp.xdmp
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibd])
  if i_junction > i_well
    let i_well = i_junction
  end
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibs])
  if i_junction > i_well
    let i_well = i_junction
  end
end
foreach device xclamp.xdp xclamp.xlp1 xclamp.xlp2 xclamp.xlk8 xclamp.xlp7 xclamp.xlp8
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibd])
  if i_junction > i_well
    let i_well = i_junction
  end
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibs])
  if i_junction > i_well
    let i_well = i_junction
  end
end
foreach device xclamp.xlp9 xclamp.xlk11 xclamp.xlp10 xclamp.xlp11 xclamp.xlp12 xclamp.xsup
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibd])
  if i_junction > i_well
    let i_well = i_junction
  end
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibs])
  if i_junction > i_well
    let i_well = i_junction
  end
end
foreach device xclamp.xsdp xpump.xbl xpump.xp1 xpump.xp2 xpump.xp3 xpump.xp4
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibd])
  if i_junction > i_well
    let i_well = i_junction
  end
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibs])
  if i_junction > i_well
    let i_well = i_junction
  end
end
foreach device xpump.xp5 xpump.xp6 xpump.xp7 xpump.xp8 xpump.xp9 xpump.xp10
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibd])
  if i_junction > i_well
    let i_well = i_junction
  end
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibs])
  if i_junction > i_well
    let i_well = i_junction
  end
end
foreach device xpump.xp11 xpump.xp28 xpump.xp29 xpump.xp12 xpump.xp13 xpump.xp14
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibd])
  if i_junction > i_well
    let i_well = i_junction
  end
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibs])
  if i_junction > i_well
    let i_well = i_junction
  end
end
foreach device xpump.xp22 xpump.xpka xpump.xpkd xpump.xp26 xpump.xp27 xpump.xp16
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibd])
  if i_junction > i_well
    let i_well = i_junction
  end
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibs])
  if i_junction > i_well
    let i_well = i_junction
  end
end
foreach device xpump.xp17 xpump.xp18 xpump.xp19 xpump.xp20 xpump.xp21 xpump.xp23
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibd])
  if i_junction > i_well
    let i_well = i_junction
  end
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibs])
  if i_junction > i_well
    let i_well = i_junction
  end
end
foreach device xpump.xp24 xpump.xp25 xpump.xplx xpump.xpbh1 xpump.xpbh2 xpump.xb2
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibd])
  if i_junction > i_well
    let i_well = i_junction
  end
  let i_junction = vecmax(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[ibs])
  if i_junction > i_well
    let i_well = i_junction
  end
end
* CURRENTS
meas tran ivin_all avg i(vgate) from=3u to=15u
meas tran ivin_pump avg i(vpump_supply) from=3u to=15u
meas tran ivin_held_up avg i(vgate) from=3u to=7u
meas tran ivin_held_down avg i(vgate) from=7u to=11u
meas tran ivin_alt avg i(vgate) from=11u to=15u
meas tran ivg_avg avg i(vvg_sense) from=3u to=15u
meas tran iclamp_down avg i(vpump_sense) from=9u to=11u
meas tran iclamp_up avg i(vpump_sense) from=5u to=7u

* VG ONCE A CYCLE
* sampled in mid phi1, where VG is still
linearize v(vg)
let vg_cycle = vector(71)
let k = 0
while k < 71
  let index = floor((1e-6 + k*200e-9 + 50e-9)/1e-10 + 0.5)
  let vg_cycle[k] = v(vg)[index]
  let k = k + 1
end
let step_up_mv = 1e3*(vg_cycle[30] - vg_cycle[10])/20
let step_down_mv = 1e3*(vg_cycle[50] - vg_cycle[30])/20
let alt_sum = 0
let k = 50
while k < 70
  let alt_sum = alt_sum + abs(vg_cycle[k+1] - vg_cycle[k])
  let k = k + 1
end
let step_alt_mv = 1e3*alt_sum/20
let alt_to_held = 2*step_alt_mv/(step_up_mv - step_down_mv)

* RESULTS
* the measures above live in the first transient plot
let c_vg_pf = 1e12*tran1.c_vg
let c_p_ff = 1e15*tran1.c_p
let vclamp_up = tran1.vclamp_up
let vclamp_down = tran1.vclamp_down
let vclamp_up_lift = tran1.lift_up
let vclamp_down_lift = tran1.lift_down
let vclamp_alt_up = tran1.alt_up
let vclamp_alt_down = tran1.alt_down
let vclamp_alt_up_lift = tran1.alt_up_lift
let vclamp_alt_down_lift = tran1.alt_down_lift
* the top plate takes vclamp at the end of phi1 and the bottom plate at the end of phi2
let ideal_up_mv = 1e3*tran1.c_p*(vclamp_up + vclamp_up_lift - vg_cycle[29])/tran1.c_vg
let ideal_down_mv = 1e3*tran1.c_p*(vclamp_down + vclamp_down_lift - vg_cycle[49])/tran1.c_vg
let ratio_up = step_up_mv/ideal_up_mv
let ratio_down = step_down_mv/ideal_down_mv
let slew_up_mv_us = 5*step_up_mv
let slew_down_mv_us = 5*step_down_mv
let top_over_vg_mv = 1e3*tran1.top_max
let well_over_top_mv = 1e3*tran1.well_room_min
let well_over_vg_min_mv = 1e3*tran1.well_vg_min
let well_over_vg_max_mv = 1e3*tran1.well_vg_max
let mim_max_v = tran1.mim_max
let i_well_na = 1e9*tran1.i_well
let ivin_ua = -1e6*tran1.ivin_all
let ivin_up_ua = -1e6*tran1.ivin_held_up
let ivin_down_ua = -1e6*tran1.ivin_held_down
let ivin_alt_ua = -1e6*tran1.ivin_alt
let ivin_pump_ua = -1e6*tran1.ivin_pump
let ivg_clamp_na = 1e9*tran1.ivg_avg
let iclamp_up_ua = 1e6*tran1.iclamp_up
let iclamp_down_ua = 1e6*tran1.iclamp_down
print c_vg_pf c_p_ff
print step_up_mv step_down_mv step_alt_mv alt_to_held ratio_up ratio_down
print slew_up_mv_us slew_down_mv_us vclamp_up vclamp_down vclamp_up_lift vclamp_down_lift
print vclamp_alt_up vclamp_alt_up_lift vclamp_alt_down vclamp_alt_down_lift
print top_over_vg_mv well_over_top_mv well_over_vg_min_mv well_over_vg_max_mv mim_max_v
print iclamp_up_ua iclamp_down_ua
print i_well_na ivin_ua ivin_pump_ua ivin_up_ua ivin_down_ua ivin_alt_ua ivg_clamp_na
.endc
.end
