bias block bench: sink currents at VL 1.82 V, VL consumer balance, start-up from a VL ramp
.include {root}/cells/bias.spice
.include {root}/cells/divider.spice

* VL AND VOUT
* VL holds 1.82 V for the operating point and ramps from 0 in 10 us for the transient
vls vls 0 dc 1.82 pwl(0 0 10u 1.82)
rls vls vl 10
vmvl vl vlb 0
vmdiv vl vld 0
vouts vouts 0 dc 1.8
rout vouts vout 10
vmib vout voutb 0

* DUT
xb vlb voutb 0 nbias bias
xdiv vld vfb 0 divider

* CLAMP STAND-IN
* two reference-sized gates on nbias, drains on their own supply
vclamp vclamp 0 dc 1.8
xclampa vclamp nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2
xclampb vclamp nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
+ ad=2.4 as=2.4 pd=5.2 ps=5.2

.control
set num_threads=1
save v(vl) v(vout) v(nbias) i(vmvl) i(vmdiv) i(vmib) @m.xb.xnrs.msky130_fd_pr__nfet_g5v0d10v5[id]

* OPERATING POINT
op
let ib = i(vmib)
let irs = @m.xb.xnrs.msky130_fd_pr__nfet_g5v0d10v5[id]
let iblock = i(vmvl)
let iref = iblock - irs
let idiv = i(vmdiv)
* comparator and clock logic, estimated
let ilogic = 4e-6
let ivl = iblock + idiv + ilogic
let imr = (ib + 100e-6)/9
let ib_ua = 1e6*ib
let ireplica_ua = 1e6*irs
let iref_ua = 1e6*iref
let idiv_ua = 1e6*idiv
let ivl_total_ua = 1e6*ivl
let imr_target_ua = 1e6*imr
let vl_balance_ua = 1e6*(ivl - imr)
let vl_balance_pct = 100*(ivl - imr)/imr
let nbias_v = v(nbias)
echo "ib_ua = $&ib_ua"
echo "ireplica_ua = $&ireplica_ua"
echo "iref_ua = $&iref_ua"
echo "nbias = $&nbias_v"
echo "idiv_ua = $&idiv_ua"
echo "ivl_total_ua = $&ivl_total_ua"
echo "imr_target_ua = $&imr_target_ua"
echo "vl_balance_ua = $&vl_balance_ua"
echo "vl_balance_pct = $&vl_balance_pct"

* START-UP
* every node from 0, VL ramps to 1.82 V in 10 us
tran 10n 20u 0 20n uic
meas tran ib_end find i(vmib) at=19u
meas tran irs_end find @m.xb.xnrs.msky130_fd_pr__nfet_g5v0d10v5[id] at=19u
let ib90 = 0.9*ib_end
meas tran t_ib90 when i(vmib)=$&ib90 rise=1
meas tran ib_at_1v5 find i(vmib) when v(vl)=1.5 rise=1
let ib_ramp_end_ua = 1e6*ib_end
let irs_ramp_end_ua = 1e6*irs_end
let t_ib90_us = 1e6*t_ib90
let ib_at_vl1v5_ua = 1e6*ib_at_1v5
echo "ib_ramp_end_ua = $&ib_ramp_end_ua"
echo "ireplica_ramp_end_ua = $&irs_ramp_end_ua"
echo "t_ib90_us = $&t_ib90_us"
echo "ib_at_vl1v5_ua = $&ib_at_vl1v5_ua"
.endc
.end
