.subckt letdown_rail vin vss vout vref clk

* OUTPUT STAGE
xcore vin vg vout vl vss follower_core
xcap vout vss output_cap
xbias vl vout vss nbias bias

* REPLICA SENSE
xdiv vl vfb vss divider
xcmp vl vss vfb vref clk_cmp phi2 phi2b up upb comparator
xclk vl vss clk clk_cmp phi1 phi1b phi2 phi2b clock_gen

* GATE DRIVE
xclamp vin vss vg up upb nbias vclamp clamp
xpump vin vg vss vclamp phi1 phi1b phi2 phi2b pump
xstart vin vg vl vss startup
.ends
