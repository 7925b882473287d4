# One millisecond of the sensor hub's life, recorded by the behavioural model at every corner.
#
# The hub sleeps at the specification's 100 uA background load. Four times in the millisecond it
# wakes its sensor interface to take a sample (a 4 kHz rate, as an accelerometer or optical
# heart-rate front end runs), drawing 1 mA for 20 us each time. Once it processes what it has
# gathered, which is the specification's burst pattern (10 mA pulses with 1 ns edges and 1 ns at
# peak, every 20 ns) for 20 us, ten times the 2 us of the burst row. Once it sends a radio packet:
# the radio runs from the battery, whose source resistance drops VIN by 0.5 V for the 200 us of
# the packet, with 1 us edges, while the core draws 2 mA to feed the radio its data. The timings
# and levels are the project's own choice, made to exercise every event the regulator must ride
# through in one run; they are not a measured trace.

duration_us = 1000
vin = 3.6
background_ma = 0.1

[sampling]
start_us = [50, 300, 550, 800]
width_us = 20
load_ma = 1.0
edge_ns = 100

[processing]
start_us = 120
pulses = 1000

[radio]
start_us = 600
width_us = 200
edge_us = 1
sag_v = 0.5
load_ma = 2.0
