two-device deck for the margin tests
.subckt pair a b c vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xc c vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt wrap in mid vss
xp in mid out vss pair
xh in mid out vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=5 ps=5
.ends
xdut d g 0 wrap
vd d 0 1
.end
