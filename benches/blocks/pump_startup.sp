letdown-rail clamp and pump start-up bench
.include {root}/cells/follower_core.spice
.include {root}/cells/clamp.spice
.include {root}/cells/pump.spice

* TIMING
* the clock starts once VL reaches 1.1 V and runs at its full level 3 us later
.param period=200n clock=14u full=17u
.param dead={vclk > 1.9 ? 3n : (vclk > 1.7 ? 5n : 12n)}
.param high={period/2-dead}

* SUPPLIES
* VIN ramps from 0 in 10 us with every node at 0
Vmain vmain 0 pwl(0 0 10u {vdd})
Vgate vgate 0 pwl(0 0 10u {vdd})

* GATE NODE
* The startup's source charges CG from 1 us. The loads are resistors because the rail is
* still at 0 while VIN ramps.
Xcore vmain vg vout vl 0 follower_core
Rout vout 0 5.1k
Rvl vl 0 45k
Istart vmain vg pwl(0 0 1u 0 3u 60u)

* BIAS STAND-IN
* nbias comes from VL, so it stays at 0 until the rail is up
Ibias vmain bias_feed pwl(0 0 12u 0 13u 5u)
Xrbias bias_feed nbias 0 sky130_fd_pr__res_high_po w=1 l=10
Xnbias nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=5.2 ps=5.2

* PHASES
* held at 0 through the ramp, then 1.1 V as the clock starts and vclk from 17 us
Vlevel level 0 pwl(0 0 {clock} 0 {clock+10n} 1.1 {full} 1.1 {full+100n} {vclk})
Vtick1 tick1 0 pulse(0 1 {clock} 1n 1n {high-1n} {period})
Vtick2 tick2 0 pulse(0 1 {clock+period/2} 1n 1n {high-1n} {period})
Bphi1 phi1_source 0 v = v(level)*v(tick1)
Bphi1b phi1b_source 0 v = v(level)*(1 - v(tick1))
Bphi2 phi2_source 0 v = v(level)*v(tick2)
Bphi2b phi2b_source 0 v = v(level)*(1 - v(tick2))
Rphi1 phi1_source phi1 1k
Rphi1b phi1b_source phi1b 1k
Rphi2 phi2_source phi2 1k
Rphi2b phi2b_source phi2b 1k
Cphi1 phi1 0 150f
Cphi1b phi1b 0 150f
Cphi2 phi2 0 150f
Cphi2b phi2b 0 150f

* DECISIONS
* up while the rail is low, from the first clock
Bup up_source 0 v = v(level)
Rup up_source up 1k
Rupb 0 upb 1k
Cup up 0 20f
Cupb upb 0 20f

* BLOCKS
Vvg_sense vg vg_clamp 0
Xclamp vgate 0 vg_clamp up upb nbias vclamp clamp
Xpump vgate vg 0 vclamp phi1 phi1b phi2 phi2b pump

* gear, because trapezoidal integration stopped on a timestep too small at slow_cold
.options reltol=1e-4 method=gear

* SAVED NETS
* every net of a rated device, for the margin readout; this section and the i_well loop
* are written by python3 -m letdown.bench_saves from the cells
.save v(bias_feed) v(nbias) v(phi2) v(phi2b) v(up) v(upb)
.save v(vclamp) v(vg) v(vg_clamp) v(vgate) v(vl) v(vmain)
.save v(vout) v(xclamp.da) v(xclamp.db) v(xclamp.dhold) v(xclamp.dm) v(xclamp.dnd)
.save v(xclamp.dnf) v(xclamp.dnmid) v(xclamp.dt) v(xclamp.pb) v(xclamp.sd) v(xclamp.sdb)
.save v(xclamp.sdbg) v(xclamp.sdbi) v(xclamp.sdg) v(xclamp.sh) v(xclamp.shx) v(xclamp.sl)
.save v(xclamp.su) v(xclamp.sub) v(xclamp.subg) v(xclamp.subi) v(xclamp.sug) v(xclamp.t1)
.save v(xclamp.t2) v(xclamp.ua) v(xclamp.ub) v(xclamp.uhold) v(xclamp.upbg) v(xclamp.upd)
.save v(xclamp.upf) v(xclamp.upg) v(xclamp.upmid) v(xclamp.ut) v(xclamp.xu) v(xclamp.xub)
.save v(xclamp.xubg) v(xclamp.xug) v(xpump.a1) v(xpump.b1) v(xpump.b2) v(xpump.bh)
.save v(xpump.bor) v(xpump.bot) v(xpump.c1) v(xpump.c2) v(xpump.c3) v(xpump.c4)
.save v(xpump.c5) v(xpump.f2) v(xpump.f2b) v(xpump.g3) v(xpump.hold) v(xpump.ka)
.save v(xpump.kd) v(xpump.kick) v(xpump.lift) v(xpump.liftb) v(xpump.liftx) v(xpump.lor)
.save v(xpump.lx) v(xpump.q1) v(xpump.sb) v(xpump.set) v(xpump.sh) v(xpump.sl)
.save v(xpump.sn) v(xpump.snor) v(xpump.sp) v(xpump.t2n) v(xpump.t2p) v(xpump.top)
.save v(xpump.vw) v(xpump.wgate) v(xpump.wn) v(xpump.wor) v(xpump.x2) v(xpump.x2b)
.save v(xpump.xor)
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
tran 0.2n 20u 0 0.2n

* RATINGS
set filetype=binary
write pump_startup.raw
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp pump_startup.raw

* WELL AND TOP PLATE
let well_room = v(xpump.vw) - v(xpump.top)
meas tran well_room_min min well_room from=0 to=20u
let well_room = v(xpump.vw) - v(vg)
meas tran well_vg_min min well_room from=0 to=20u
meas tran vg_ramp_end find v(vg) at=10u
meas tran vg_end find v(vg) at=20u
meas tran vclamp_end find v(vclamp) at=20u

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
let well_over_top_mv = 1e3*tran1.well_room_min
let well_over_vg_min_mv = 1e3*tran1.well_vg_min
let vg_ramp_end = tran1.vg_ramp_end
let vg_end = tran1.vg_end
let vclamp_end = tran1.vclamp_end
let i_well_na = 1e9*tran1.i_well
print well_over_top_mv well_over_vg_min_mv vg_ramp_end vg_end vclamp_end i_well_na
.endc
.end
