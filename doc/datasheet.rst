letdown-rail datasheet
======================

letdown-rail is a capacitor-less series regulator in SKY130. It makes the 1.8 V core rail of a
wearable sensor hub straight from a 2.7 to 4.5 V battery and holds VOUT within 1.62 to 1.98 V
through 10 mA load bursts with 1 ns edges, with no capacitor outside the chip. A thick-oxide NMOS
source follower on a gate capacitor of about 400 pF answers the load by itself. A clocked bang-bang
loop compares a matched replica follower against the 1.2 V reference once per 200 ns clock period
and moves the gate by one charge-pump step of about 2 mV. The loop never senses VOUT, so nothing
the load does can make it unstable.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vin
     - supply
     - battery, 2.7 to 4.5 V, the only supply
   * - vss
     - ground
     - substrate and every return
   * - vout
     - output
     - 1.8 V core rail; no external capacitor
   * - vref
     - input
     - 1.2 V reference; no DC current is drawn
   * - clk
     - input
     - 5 MHz clock, 0 to 1.62..1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VIN
     - 2.7
     - 3.6
     - 4.5
     - V
   * - Junction temperature
     - -20
     - 27
     - 85
     - C
   * - Load current, DC
     - 0.1
     -
     - 10
     - mA
   * - Load capacitance of the core (on chip)
     -
     - 50
     -
     - pF
   * - Reference source resistance
     -
     - 10
     -
     - kOhm
   * - Clock frequency
     -
     - 5
     -
     - MHz
   * - Clock high level
     - 1.62
     - 1.8
     - 1.98
     - V

The corners are typical (tt, 3.6 V, 27 C), slow and cold (ss, high resistors and capacitors,
2.7 V, -20 C) and fast and hot (ff, low resistors and capacitors, 4.5 V, 85 C). Rows at other VIN
values run at each corner's process and temperature.

Electrical characteristics
--------------------------

Min and max are taken over the three corners and, where the condition names it, over VIN. Typ is
the typical corner at VIN 3.6 V, or at the VIN that the condition names. The source column says
where each figure comes from:

- *transistors, extracted core*: the whole regulator in ngspice, every block a transistor
  schematic with estimated wire loads, the follower core as the merged extraction of its drawn
  layout.
- *loop block run, extracted core*: the model bench's run of the loop's blocks at the corner.
- *block bench, schematic*: a block bench on the cells' schematics.
- *model*: the behavioural model, fitted at the corner from the model bench's block runs.

The table is written by ``python3 -m letdown.datasheet`` from the run named at its top, and the
noise rows from the noise block bench (``benches/blocks/noise.sp``, run by ``benches/blocks/run``
at the three corners as ``make blocks`` runs it) of 2026-12-23.

.. include:: datasheet_table.rst

Notes on the table:

- **Device ratings are not met.** Between 20 and 30 of 389 devices leave their kit rating during
  start-up and supply or load events, by up to 0.41 V (the rating rows in ``signoff/pending``).
  The causes and the rebuild that removes them are in Design failures, Device ratings.
- **Output noise is an estimate.** ngspice has no periodic noise analysis and its devices are
  silent in transient, so the figure comes from ``.noise`` on the follower, output capacitor, bias
  and divider with the gate held by CG. About 13.7 uV of the 14.8 uV at typical is the bias
  reference device, whose noise current the 1:50 main sink mirrors onto VOUT. The loop's limit
  cycle is given separately as the ripple row.
- **Rejection is given for a tone of 100 mV amplitude.** A smaller tone is rejected less,
  because the loop's own 1 MHz response does not shrink with the tone: the replica follows VIN,
  the comparator's decisions follow the tone, and the pump steps VG by its fixed step. A tone of
  50 mV amplitude (100 mV peak to peak) misses 26 dB at slow_cold, in a transient run of commit
  0fdb157 made outside the project's benches.
- **DC droop is over the 100 mV stretch target.** The follower carries 350 uA at the background
  load (the sink plus 100 uA) and 10.35 mA at full load, 3.4 e-folds of current. The follower
  block bench gives 33 to 47 mV of VGS per e-fold at slow_cold to fast_hot, since MN runs in weak
  to moderate inversion, so the droop is 113 to 159 mV with the gate held. The loop does not
  restore it, because it regulates the replica, not VOUT. Meeting 100 mV would need about 1 mA of
  standing current in MN, which the 350 uA quiescent-current row forbids, or a gate drive that
  follows the load current. A wider MN does not help in weak inversion, where VGS moves by
  n kT/q per e-fold whatever the width.

Typical curves
--------------

.. figure:: burst_tt.png

   VOUT and VG through the burst at the typical corner, and one pulse enlarged. From the burst
   bench at tt, 3.6 V, run by ``signoff sim`` as ``make burst`` runs it on 2026-12-23, plotted by
   ``python3 -m letdown.plot``.

.. figure:: startup_tt.png

   Start-up from every node at 0 with VIN ramped in 10 us to 2.7 and 3.6 V, typical corner. From
   the start-up runs of the run named in the table, plotted by ``python3 -m letdown.plot startup``.

.. figure:: vout_load.png

   Settled VOUT against DC load at each corner, from the behavioural model as the model bench
   fitted it in the run named in the table, plotted by ``python3 -m letdown.plot load``. The
   transistors give the 10 mA points in the table.

.. figure:: vout_vin.png

   Static VOUT at 100 uA against VIN. Points are the static runs of the run named in the table,
   lines the behavioural model from the same run's model bench, plotted by ``python3 -m
   letdown.plot supply``. At slow_cold the model sits 17 mV low (Design failures, Behavioural
   model).

.. figure:: activity_profile.png

   The activity profile, recorded by the behavioural model at each corner (see below).

.. figure:: follower_core_layout.png

   The drawn follower core, 663 by 222 um: CG on the left, the MN finger rows with the replica's
   four groups at their centre on the right. From ``layout/plot_layout.py``.

Behavioural model
-----------------

``letdown/model.py`` integrates the core's two nodes, VG on CG and VOUT on the output capacitor and
the core's 50 pF, with the capacitance matrix of the core taken from an AC run, and steps VG once a
clock period by the pump step that the comparator's decision selects. Its parameters come from
block runs at the same corner, made by the model bench (``letdown/model_bench.py``, decks under
``benches/model/``) through the extracted core:

- the main follower's current and the replica's VL with its static load, over VIN 2.7 to 4.5 V, VG
  and VOUT (DC sweeps);
- the capacitances of VG and VOUT against each other and VIN, against MN's current (AC at 1 MHz);
- the pump's up and down steps, the time in the period at which the pump moves VG, the strobe
  time, and the comparator's trip level and hysteresis on VL, from a run of the loop's blocks with
  the reference held 100 mV high, then low, then released.

The model bench also runs the whole transistor circuit on the burst pattern and prints the
difference of the two minima, which the specification holds to 25 mV at every corner. In the run
named in the table the model came within the figures of the "Model against transistors" row. The
bench prints every parameter it used, and the same run at half the time step moved the model's
minimum by under 0.1 mV. The largest error, 10 mV at slow_cold, comes from the loop run settling
VL 15 mV below the whole circuit there, which is not traced yet (Design failures, Behavioural
model).

Activity profile
----------------

``tests/cases/activity_profile.toml`` is one millisecond of the hub's life: sleep at 100 uA, four
sensor samples at 1 mA for 20 us, 20 us of the 10 mA burst pattern, and a 200 us radio packet
that sags VIN from 3.6 to 3.1 V with 1 us edges while the core draws 2 mA. ``make profile`` runs
the model bench at the three corners and records the profile with the model. The figures below
come from the model bench's runs in the run named in the table, through ``python3 -m
letdown.profile``. The pump steps are those measured at each corner's own VIN. The efficiency
counts the output power delivered to the load against the power drawn from VIN.

.. include:: profile_table.rst
