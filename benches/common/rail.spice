* DUT
xdut vin 0 vout vref clk letdown_rail

* REFERENCE AND CLOCK
vrefsrc vrefsrc 0 dc {vref}
rref vrefsrc vref 10k
vclksrc clksrc 0 pulse(0 {vclk} 0 1n 1n 99n 200n)
rclk clksrc clk 1k

* CORE CAPACITANCE
cload vout 0 50p
