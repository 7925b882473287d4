Corner crossings
================

The rows of the specification are held in CI at three corners: tt (3.6 V, 27 C), slow_cold (ss,
2.7 V, -20 C, resistors and capacitors high) and fast_hot (ff, 4.5 V, 85 C, resistors and capacitors
low). Here the whole circuit runs at the crossings that the specification's ranges also allow, from
``benches/crossings/crossings.toml``. That configuration includes ``signoff/letdown_rail.toml``, so the
rows, benches and netlists are exactly those of CI, with the follower core as its merged extraction.
It sits outside ``signoff/`` so that CI does not run it, and ``make crossings`` runs it with
``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Resistors and capacitors
     - Clock high level
   * - fast_cold
     - ff
     - -20 C
     - low
     - 1.98 V
   * - slow_hot
     - ss
     - 85 C
     - high
     - 1.62 V
   * - slow_passive_low
     - ss
     - 27 C
     - low
     - 1.8 V
   * - fast_passive_high
     - ff
     - 27 C
     - high
     - 1.8 V

Every bench runs at VIN 2.7 and 4.5 V, with ``--at vdd=2.7,4.5`` in place of each row's own VIN, and
the start-up bench at 2.7 and 3.6 V. The figures below come from ``make crossings`` on 2026-12-22
(build/crossings/steady/spec/table.md and build/crossings/startup/spec/table.md). Rows that the
specification sets at one corner (iq at typical, vout_10ma at slow_cold) are printed at every
crossing as well, for information.

These runs were made on the circuit before the pump's and clamp's logic moved onto soft rails
(doc/failures.rst, Pump and clamp), and have not been repeated on the present circuit. Its figures
at the three CI corners are in the README.

Row benches
-----------

Static, burst, dc_load, rejection, the VIN and load steps and the brown-out, at every crossing and
VIN 2.7 and 4.5 V:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - VOUT minimum through the burst pattern, typical corner alone
     - at least 1.62
     - 1.7195
     - V
     - slow_hot vdd=4.5
     - 1.7195
     - 1.7408
     - met on the schematic
   * - VOUT maximum through the burst pattern, typical corner alone
     - at most 1.98
     - 1.8394
     - V
     - slow_passive_low vdd=2.7
     - 1.822
     - 1.8394
     - met on the schematic
   * - VOUT minimum through the burst pattern, VIN 2.7 to 4.5 V (extracted core)
     - at least 1.62
     - 1.7195
     - V
     - slow_hot vdd=4.5
     - 1.7195
     - 1.7408
     - met on the schematic
   * - VOUT maximum through the burst pattern, VIN 2.7 to 4.5 V (extracted core)
     - at most 1.98
     - 1.8394
     - V
     - slow_passive_low vdd=2.7
     - 1.822
     - 1.8394
     - met on the schematic
   * - Static VOUT at 100 uA load, VIN 2.7 to 4.5 V, untrimmed (extracted core)
     - at least 1.74, at most 1.86
     - 1.8241
     - V
     - fast_passive_high vdd=4.5
     - 1.8184
     - 1.8241
     - met on the schematic
   * - Loop stability: VOUT limit-cycle ripple at 100 uA load, peak to peak
     - at most 0.02
     - 0.0087507
     - V
     - slow_passive_low vdd=4.5
     - 0.0039823
     - 0.0087507
     - met on the schematic
   * - Quiescent current, excluding the reference and clock
     - at most 350
     - 375.03
     - uA
     - fast_cold vdd=4.5
     - 293.07
     - 375.03
     - missed on the schematic
   * - VOUT with 10 mA DC load at VIN 2.7 V
     - at least 1.62
     - 1.6583
     - V
     - slow_hot vdd=2.7
     - 1.6583
     - 1.714
     - met on the schematic
   * - 1 MHz rejection from VIN to VOUT, 100 mV on 3.6 V, 5 mA load, in transient
     - at least 26
     - 29.861
     - dB
     - slow_passive_low vdd=2.7
     - 29.861
     - 33.905
     - met on the schematic
   * - DC droop from 100 uA to 10 mA load
     - at most 0.1
     - 0.1635
     - V
     - slow_hot vdd=2.7
     - 0.10413
     - 0.1635
     - missed on the schematic (stretch)
   * - Limit-cycle ripple at 100 uA load, peak to peak
     - at most 0.01
     - 0.0087507
     - V
     - slow_passive_low vdd=4.5
     - 0.0039823
     - 0.0087507
     - met on the schematic (stretch)
   * - VOUT minimum through VIN steps between 2.7 and 4.5 V in 1 us, both ways
     - at least 1.62
     - 1.7865
     - V
     - fast_cold vdd=4.5
     - 1.7865
     - 1.8033
     - met on the schematic
   * - VOUT maximum through VIN steps between 2.7 and 4.5 V in 1 us, both ways
     - at most 1.98
     - 1.864
     - V
     - slow_passive_low vdd=2.7
     - 1.8382
     - 1.864
     - met on the schematic
   * - Least margin of any device to its voltage rating through the VIN steps
     - at least 0
     - -0.45246
     - V
     - slow_hot vdd=2.7
     - -0.45246
     - -0.33881
     - missed on the schematic
   * - VOUT minimum through a 10 mA load applied and released in 1 ns
     - at least 1.62
     - 1.6438
     - V
     - slow_hot vdd=4.5
     - 1.6438
     - 1.6994
     - met on the schematic
   * - VOUT maximum through a 10 mA load applied and released in 1 ns
     - at most 1.98
     - 1.8371
     - V
     - slow_passive_low vdd=2.7
     - 1.8271
     - 1.8371
     - met on the schematic
   * - Least margin of any device to its voltage rating through the load step
     - at least 0
     - -0.39443
     - V
     - fast_cold vdd=2.7
     - -0.39443
     - -0.28713
     - missed on the schematic
   * - Time from the start of VIN's 1 us return from 20 us at 1.5 V until VOUT is in 1.62 to 1.98 V and stays
     - at most 80
     - 58.944
     - us
     - fast_cold vdd=2.7
     - 41.517
     - 58.944
     - met on the schematic

Every bench settled before its window: the first decision reversal came at 1.2 to 2.4 us.

Start-up
--------

The start-up bench from every node at 0, VIN ramped in 10 us, at 2.7 and 3.6 V. Both start-up
rows (at most 80 us) are met at every crossing, and every rating row is missed:

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - In the window from (us)
     - margin_v (V)
     - Devices below zero, of 333
     - Worst device
   * - fast_cold
     - 2.7
     - 50.9
     - -0.398
     - 160
     - xpump.xk2
   * - fast_cold
     - 3.6
     - 19.3
     - -0.314
     - 158
     - xpump.xk1
   * - slow_hot
     - 2.7
     - 43.5
     - -0.301
     - 154
     - xpump.xk1
   * - slow_hot
     - 3.6
     - 27.2
     - -0.666
     - 165
     - xpump.xt1
   * - slow_passive_low
     - 2.7
     - 47.6
     - -0.362
     - 162
     - xpump.xb0
   * - slow_passive_low
     - 3.6
     - 19.8
     - -0.331
     - 170
     - xpump.xk1
   * - fast_passive_high
     - 2.7
     - 47.0
     - -0.292
     - 175
     - xpump.xk1
   * - fast_passive_high
     - 3.6
     - 28.7
     - -0.632
     - 175
     - xpump.xt1

At slow_hot and fast_passive_high, 3.6 V, the worst devices are the pump's top-plate switches
XT1, XT1W and XT3, whose drains rise 0.63 to 0.67 V above their kicked well during start-up. The
pump block bench at the CI corners showed vclamp rising about 0.15 V above that well before the
clamp has its bias, and here it is larger. It is not mended.

Misses
------

- **Rating rows.** The margins are -0.29 to -0.67 V here. Most of it is the switching over- and
  undershoot in the pump, clamp, comparator and clock_gen that the CI corners show, and the worst
  two runs add the pump's top plate above its well in start-up (above). The rows stay listed in
  ``signoff/pending``.
- **Quiescent current at the ff crossings.** 359.9 and 375.0 uA at fast_cold and 359.8 and
  373.1 uA at fast_passive_high (2.7 and 4.5 V), against the 350 uA that the specification sets at
  typical, 3.6 V and 27 C alone (328.5 uA there in CI). The first cut already drew 350.2 to 350.7 uA
  at fast_cold, and the pump and clamp now draw 31 to 44 uA from VIN against about 20 uA in their
  block bench. The branches were not separated in these runs, and the current is not mended.
- **DC droop (stretch).** 104 to 164 mV against 100 mV, as at the CI corners.

Not run
-------

- **1 ms ramp.** ``make crossings`` includes the whole-circuit start-up from a 1 ms ramp to 3.6 V at
  every corner and crossing, but each run simulates 1.08 ms of the whole circuit and would take about
  two hours, so it was not run on 2026-12-22. The startup block bench on the follower core (no loop)
  ran the 1 ms ramp at tt, slow_cold and fast_hot: the startup released at VL 1.49, 1.59 and 1.38 V.
  One whole-circuit run was made afterwards at tt alone, on the circuit before the soft rails
  (``signoff sim benches/crossings/crossings.toml startup_1ms --corner tt --out build/crossings/ramp_tt``,
  2026-12-22, about 52 minutes): the rail settled in its window at 702.75 us from the ramp's start,
  against 1080 us, with VG at 3.0116 V and VL at 1.8265 V. The other corners and crossings were not run.
