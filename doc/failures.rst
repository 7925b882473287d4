Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.

Loop and benches
----------------

- **VL moved with the simulator tolerance.** The whole-loop static run settled VL 13 mV lower with
  ngspice's default ``reltol`` (1e-3) than with 1e-4. Cause: the StrongARM resolves about 1 mV at
  its inputs, which is the default voltage tolerance at 1 V. Fix: the row benches run at
  ``reltol=3e-4`` (within 6 mV of the 1e-4 result, 40% faster), and the comparator block bench at 1e-4.
- **Start-up never reached the window.** At typical, VIN 3.6 V, the startup released VG at 2.49 V
  with VL at 1.42 V, the comparator asked for up every cycle, and VG stayed there. Cause and fix are
  in the start-up entries below.
- **VOUT below vss at power-up.** The startup bench first loaded VOUT with an ideal 100 uA sink,
  which pulled the unpowered rail to -0.29 V and forward-biased the follower's source junction.
  Fix: the background load is 18 kOhm in the startup bench, so it draws 100 uA only at 1.8 V.
- **Every net saved made a 940 MB waveform.** ``save all`` also keeps the models' internal body
  nodes. Fix: a generated ``.save`` list of the rail's own nets (``python3 -m letdown.nets``), kept
  equal to the cells by a test.

Comparator and clock
--------------------

- **Decision held at 5 mV of input.** The set-reset latch loaded outa and outb unequally, so the
  comparator had a memory and about 6 mV of hysteresis. Fix: equal inverters on outa and outb ahead
  of a NOR set-reset latch.
- **Strobe missing at VL of 1.1 V.** A balanced inverter sensing the strobe ramp never tripped at
  slow_cold, because the thick and thin PMOS thresholds approach VL there. Fix: a falling ramp sensed
  by a ratioed NMOS stage whose load runs only in phi2, started from clk.
- **Strobe too early.** The first RC gave a 30 ns strobe delay. Fix: longer poly.

Pump and clamp
--------------

- **Down step half size.** The bottom plate was released before the top plate had reached VG, so it
  rode up with the top plate. Fix: a slower release through long-channel delay stages and a wider
  hold NMOS.
- **Top plate short of vclamp at slow_cold.** The top-plate PMOS with its well on VG was starved by
  body effect. Fix: larger coupling capacitor on its gate and a wider device.
- **vclamp sagged during the lift at slow_cold.** Fix: wider select and lift PMOS.
- **Slew under 7.5 mV/us at the fast corners.** Fix: Cp raised from 0.67 to 0.80 pF.
- **VIN current over budget.** Oversized coupling capacitors and crowbar current on the slow
  level-shifter edges. Fix: minimum first inverters and smaller coupling capacitors.

Startup and bias
----------------

- **No model above L of 20 um.** ngspice rejected a 40 um thick-oxide PMOS ("could not find a valid
  modelname"). Fix: one device at 20 um.
- **Floating node kicked to 4 V.** A series pair of long PMOS left a floating middle node. Fix: one device.
- **VL trip too high.** The VL detector tripped near 1.68 V. Fix: shorter detector device, trip about 1.44 V.
- **Release latch half-set at slow_cold.** Fix: stronger set devices and a longer hold device.
