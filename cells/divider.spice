.subckt divider vl vfb vss

* STRING
* 38 equal segments, tap 25 up from vss: VL = 1.2 V * 38/25 = 1.824 V at about 10 uA
XR1 n1 vss vss sky130_fd_pr__res_high_po w=1 l=13.6
XR2 n2 n1 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR3 n3 n2 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR4 n4 n3 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR5 n5 n4 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR6 n6 n5 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR7 n7 n6 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR8 n8 n7 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR9 n9 n8 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR10 n10 n9 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR11 n11 n10 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR12 n12 n11 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR13 n13 n12 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR14 n14 n13 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR15 n15 n14 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR16 n16 n15 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR17 n17 n16 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR18 n18 n17 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR19 n19 n18 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR20 n20 n19 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR21 n21 n20 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR22 n22 n21 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR23 n23 n22 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR24 n24 n23 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR25 vfb n24 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR26 n26 vfb vss sky130_fd_pr__res_high_po w=1 l=13.6
XR27 n27 n26 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR28 n28 n27 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR29 n29 n28 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR30 n30 n29 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR31 n31 n30 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR32 n32 n31 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR33 n33 n32 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR34 n34 n33 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR35 n35 n34 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR36 n36 n35 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR37 n37 n36 vss sky130_fd_pr__res_high_po w=1 l=13.6
XR38 vl n37 vss sky130_fd_pr__res_high_po w=1 l=13.6

* VL DECOUPLING
* thin-oxide MOS, 5,900 um2 for about 50 pF, absorbs the comparator and clock edges
XCD vss vl vss vss sky130_fd_pr__nfet_01v8 w=590 l=10 nf=59
+ ad=177 as=177 pd=708 ps=708

* WIRE ESTIMATE
CWF vfb vss 20f
.ends
