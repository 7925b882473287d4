noise block bench: output noise of the follower and output stage, gate held by CG
.include {root}/cells/follower_core.spice
.include {root}/cells/output_cap.spice
.include {root}/cells/bias.spice
.include {root}/cells/divider.spice

.param iload=100u

* DUT
xf vin vg vout vl 0 follower_core
xc vout 0 output_cap
xb vl vout 0 nbias bias
xdiv vl vfb 0 divider
vin vin 0 dc {vdd} ac 1
cload vout 0 50p
ibg vout 0 dc {iload}

* GATE HOLD
* gate held through 1 GOhm so that it floats on CG above 1 Hz
vgs vgset 0 dc 3.0
rg vgset vg 1g

.control
set num_threads=1

* GATE BIAS
* VG for VOUT = 1.82 V at the load
dc vgs 2.2 3.6 0.005
meas dc vg_set find v(vgset) when v(vout)=1.82
set vg_set = "$&vg_set"
alter vgs dc = $vg_set
op
let vout_dc = v(vout)
let vl_dc = v(vl)
echo "vg_set = $vg_set"
echo "vout_op = $&vout_dc"
echo "vl_op = $&vl_dc"

* NOISE
noise v(vout) vin dec 20 1k 100meg
setplot noise1
let density = onoise_spectrum
let density_nv = 1e9*density
let power = density*density
let cumulative = integ(power)
* meas refuses a noise plot, so the 10k, 100k and 1meg points are found by index
let n = length(frequency)
let i100k = 0
let i1m = 0
let i10k = 0
let k = 0
while k < n
  if frequency[k] le 1e4*1.0001
    let i10k = k
  end
  if frequency[k] le 1e5*1.0001
    let i100k = k
  end
  if frequency[k] le 1e6*1.0001
    let i1m = k
  end
  let k = k + 1
end
let d100k = density_nv[i100k]
let d1m = density_nv[i1m]
let vrms_uv = 1e6*sqrt(cumulative[n-1] - cumulative[i10k])
let vrms_full_uv = 1e6*sqrt(cumulative[n-1])
echo "noise_density_100k_nv = $&d100k"
echo "noise_density_1m_nv = $&d1m"
echo "noise_vout_uvrms = $&vrms_uv"
echo "noise_vout_1k_uvrms = $&vrms_full_uv"

* CROSS-CHECK
* ngspice's own total over 10k to 100meg
noise v(vout) vin dec 20 10k 100meg
setplot noise4
let total_uv = 1e6*onoise_total
echo "noise_total_10k_uvrms = $&total_uv"
.endc
.end
