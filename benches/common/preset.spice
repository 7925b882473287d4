* GATE PRESET
* VG is held at its estimated settled value for the first 1 us and then released to the loop.
* The estimate follows the follower block bench: 3.01 V at 27 C, -2.24 mV/C.
bvgpre vgpre 0 v = 3.01 - 0.00224*(temper - 27)
spre vgpre xdut.vg presetctl 0 presetsw
vpresetctl presetctl 0 pwl(0 1 1u 1 1.01u 0)
.model presetsw sw vt=0.5 vh=0.1 ron=10 roff=1e13
