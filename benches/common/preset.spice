* GATE PRESET
* VG is held at its estimated settled value for the first 1 us and then released to the loop.
* The estimate is the gate of one bench copy of a replica finger at the replica's current and
* source level, so that it follows process, temperature and VIN as the replica does.
vpresource presource 0 dc {vref*38/25}
ipredrain vin prefinger dc 0.28u
xprefinger prefinger prefinger presource 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1
+ ad=6 as=6 pd=21.2 ps=21.2
bvgpre vgpre 0 v = v(prefinger)
spre vgpre xdut.vg presetctl 0 presetsw
vpresetctl presetctl 0 pwl(0 1 1u 1 1.01u 0)
.model presetsw sw vt=0.5 vh=0.1 ron=10 roff=1e13
