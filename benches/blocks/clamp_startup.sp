letdown-rail clamp start-up bench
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

.options reltol=1e-4

* SAVED NETS
* every net of a rated device, for the margin readout
.save all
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

.control
tran 0.2n 20u 0 0.2n

* RATINGS
set filetype=binary
write clamp_startup.raw
shell PYTHONPATH={root} python3 -m letdown.ratings deck.sp clamp_startup.raw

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
foreach device xclamp.xsdp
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
