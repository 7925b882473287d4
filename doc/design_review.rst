Design review
=============

The plan was reviewed before any circuit was designed, by reading and by hand calculation, with a few
block simulations of the follower and comparator. The table below keeps each finding with the run that
now covers it and the figure that run gave on the first-cut transistor schematic. Rows marked *open*
are still listed in ``signoff/pending``.

In the first table, unless a row names another run, the figures come from the first cut's
``signoff run signoff/letdown_rail.toml`` as ``.ci/run`` ran it on a clean clone on 2026-12-21
(build/signoff/letdown_rail/spec), and from the block benches run with ``make blocks``
(build/blocks) on the same day. The second table's figures marked CI come from the clean-clone
``.ci/run`` of 2026-12-22 on the circuit with the soft rails (the last of that day), in which every
row simulated the follower core as its merged extraction, and its block-bench figures from the
block benches run the same day.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - Comparator kickback on the high-impedance divider tap holds vfb tens of mV high, so VOUT sits
       45 to 240 mV high.
     - serious
     - Equal 1.07 pF MIM on vfb and vref inside the comparator; divider at 10 uA (40 kOhm tap).
     - Comparator block bench through the real divider and 10 kOhm reference: trip within
       0.42 mV (the VL-equivalent trip at the divider, -0.40 to -0.42 mV) and within 0.21 mV at the comparator pins, of ideal drive at tt, slow_cold and fast_hot. static_vout 1.8152 to 1.8226 V over nine corner runs and 1.8176 to 1.8301 V over 20 mismatch samples.
   * - R2
     - At VIN 2.7 V the pump's top plate cannot be switched by NMOS gated at VIN, and a PMOS with its
       well on VIN forward-biases once VG exceeds VIN, so every cycle pumps down.
     - serious
     - Top-plate PMOS switches with wells on VG, gated by a capacitive level shifter from a VIN
       swing, NMOS in parallel on the vclamp side, bottom plate lifted after the top plate meets VG.
     - Pump and clamp block bench at VIN 2.7 V, 20 up, 20 down and 20 alternating decisions: steps
       up/down of 2.18/-1.90 mV at tt, 2.21/-1.97 mV at slow_cold, 1.89/-1.48 mV at fast_hot and 1.91/-1.71 mV at ff, -20 C, each of the right sign and within 30% of Cp times the measured clamp offset over C_VG (ratios 0.95 up, 1.13 to 1.15 down), with at most 0.03 nA into any VIN-tied well. static_vout at 2.7 V inside 1.8152 to 1.8226 V at every corner.
   * - R3
     - A startup fed from the VL bias carries nothing while VL is 0, so VG only gets the Cgd share of
       the VIN ramp.
     - serious
     - Startup biased from VIN alone, released by its own VL and VG detectors.
     - Startup block bench: with VL held at 0, 57 to 75 uA into VG at 1.0 V and 53 to 63 uA at VIN - 0.5 V; with VL at 1.8 V, 0.17 to 0.33 nA from VIN. startup row from every node at 0: in the window and staying there after 19.8 to 23.8 us at 3.6 V at every corner.
   * - R4
     - At VIN 2.7 V the startup cannot lift VG to its settled value, and a startup that stays on
       conducts back into VIN once the pump lifts VG above it.
     - serious
     - Release when VL passes about 1.66 V or VG comes within 0.3 V of VIN; the output switch's well
       and gate follow max(VIN, VG).
     - Reverse current from VG at VIN + 0.6 V: -0.22 to -0.33 nA, that is, only a fraction of a nA of leakage, flowing from VIN into VG. Own row startup_low (ramp to 2.7 V at
       every corner): 38.7 to 71.9 us, met.
   * - R5
     - The clock pin reaches 1.98 V, over the thin-oxide rating, and a margin taken at chosen nodes
       would miss it.
     - serious
     - First cut: a thick-oxide clock input stage on VL. Its drains were kicked up to 0.17 V past
       VL and vss by the pin's 1 ns edges, so the pin now feeds a 0.9 poly divider into a
       thin-oxide inverter and meets only resistors (highest gate voltage 1.78 V). margin_v covers
       every terminal pair of every kit device.
     - clock_gen block bench: margin +0.037 to +0.152 V at tt, slow_cold and fast_hot with VL at
       1.82 and 1.1 V. rating row: see R13.
   * - R6
     - The follower droops 1.3 to 1.6 kT/q per e-fold of current and Cgs is about 24 pF, so the
       burst droop exceeds its allotment at 85 C.
     - serious
     - output_cap of 195 pF, nominal 1.824 V, control accuracy held to 30 mV, L of 1 um and CG of
       400 pF; the budget takes droop from the follower block bench.
     - Follower block bench with a held gate: burst droop 79 to 101 mV from slow_cold to fast_hot. burst rows: minimum 1.7181 V, maximum 1.8343 V over every corner and VIN.
   * - R7
     - Cgd into VG and the output conductance add in phase, and the loop follows a VG tone, leaving
       the 1 MHz rejection near 25 dB.
     - serious
     - L of 1 um for MN and MR, CG of about 400 pF.
     - Follower block .ac: 34.4 to 34.8 dB with the gate floating on CG, 53.5 to 55.5 dB for the output conductance alone. rejection row in transient with the loop: 30.0 to 34.1 dB.
   * - R8
     - The extracted core with one instance per finger makes every run 10 to 15 times slower.
     - serious
     - MN in 20 um fingers, and a merged extraction (R17).
     - See R17.
   * - R9
     - Settled VG spans about 0.3 V over corners, so a bench started from one VG is still slewing
       when it measures.
     - moderate
     - VG preset for the first 1 us (from the temperature in the first cut, now from a bench copy
       of a replica finger, see R16); every bench prints the first decision reversal and its
       measurement refuses a window in which the loop still slews.
     - First cut: static at every corner and mismatch sample gave the first reversal at 1.2 to
       2.4 us, before the 14 us window; burst, dc_load and rejection 1.2 to 1.8 us, before their
       windows from 4 us and 6 us. Now: every row bench of the CI run of 2026-12-22 gave its first reversal at 1.2 to 2.4 us. The static run stops at 10 us, with its window from 6 us, where the loop took both decisions in 3 to 5 us and in 6 to 10 us, and otherwise runs to 20 us with its window from 16 us, which the planted divider fault needs (Design failures, Loop and benches).
   * - R10
     - A decision that reaches vclamp while phi2 still drives the bottom plate moves up to two steps.
     - moderate
     - Copy latch in the comparator, transparent only while phi2 is low; clamp levels buffered for
       the phi2 lift.
     - Pump bench alternating against held step 1.08 to 1.14 times at VIN 2.7 V (tt, slow_cold, fast_hot, ff at -20 C). static vout_pp limit-cycle ripple 5.6 to 9.8 mV.
   * - R11
     - Every VL consumer draws through MR, so an unplanned density ratio moves VOUT against VL.
     - moderate
     - Replica sink sized so that all VL consumers give MN's current density; bias tracks IB.
     - static prints VOUT - VL: -1.33 to +0.89 mV over the nine corner runs. Bias block bench: VL total within 2.1% of
       (IB + 100 uA)/9.
   * - R12
     - A 10 mA step sags VG through Cgs and the loop needs a few us to restore it, so an early
       reading overstates droop.
     - moderate
     - dc_load reads 5 to 7 us after the step, with the settled check.
     - dc_load prints VG before the step and at the reading: 3.0090 and 3.0094 V at tt, 3.1115 and 3.1120 V at slow_cold, 2.8897 and 2.8813 V at fast_hot, so the reading (1.7048 V at slow_cold) is taken with the gate restored.

Second review
-------------

A second reading of the plan found one case, and it held when simulated.

- **Start-up at VIN 2.7 V can stick below the window.** At slow_cold the startup releases on VG
  nearing VIN at about 2.45 V, with VL near 1.30 V. The clamp's bias comes from VL, so at that VL
  its up buffer held the up level at about 1.15 V against the 1.6 V needed, and the pump stepped VG
  down even on up decisions (VOUT stayed near 1.11 V). The up buffer's tail was widened from 1.6 to
  5 uA, and the rail now settles in 71.9 us at slow_cold. The project's own row startup_low
  (VIN ramped to 2.7 V at every corner) keeps the case: 38.7 to 71.9 us against 80 us.

Review of the first cut
-----------------------

The first-cut transistor design was reviewed once it regulated at every corner, by reading its
netlists and benches, repeating its clean-clone CI run, reducing the saved start-up waveforms device
by device and running the row benches at crossings of process against temperature. Its findings and
the runs that now cover them are below. Figures marked CI come from the clean-clone run named at the
top of this page.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R13
     - 152 of 223 rated devices below zero margin at slow_cold 4.5 V: the pump's gate-restore pair,
       level-shifter pull-downs kicked past a rail on every edge, floating NOR-latch stack nodes in
       the comparator, and some 100 more by under 0.1 V.
     - serious
     - Keepers on every series-stack node, a cross-coupled hold latch in the comparator, the clock
       pin through a poly divider into a thin inverter, level shifters with cross-coupled keepers,
       RC-filtered control nets in the startup; then the pump's and clamp's VIN-domain logic
       between soft rails (sl above vss, sh below VIN) with the substrate and wells on the true
       rails, RC-slowed phases into the pump's shifter, and 20 fF node caps on the fast nodes of
       clock_gen and the comparator. margin_v reads each terminal to reltol times its magnitude
       plus vntol and prints the counts and the worst five.
     - rating row (CI): -0.078 to -0.183 V over the three corners (first cut -1.15 to -1.26 V, before
       the soft rails -0.305 to -0.363 V), 20 to 29 of 389 rated devices below zero, at most 3 by
       more than 100 mV. *Open.* What is left is the pump's top plate above its well in start-up
       (XT1W, XT1, XT3), the comparator's output PMOS in start-up and the first clock edges on the
       pump's logic, by 2 to 180 mV.
   * - R14
     - The pump's top plate rises 0.21 to 0.29 V above its VG well on every lift.
     - serious
     - Top-plate wells on their own node, kicked about 0.1 VIN above VG through a MIM before the
       lift and returned to VG after it; top-plate gates driven from VIN-domain inverters, which
       removes the VG-referred level shifter and its gate-restore pair.
     - Pump block bench, run before the stack keepers were added (tt, slow_cold and fast_cold at
       2.7 V, fast_hot and slow_cold at 4.5 V):
       the well stays 93 to 130 mV above the top plate at its peak, steps 1.87 to 2.23 mV up and
       1.42 to 2.41 mV down, alternating within 3% of the held step. The pump and clamp together
       still reach -0.125 to -0.155 V there, on level-shifter drains and stack nodes. startup_low
       (CI): 37.3 to 62.7 us over the three corners (first cut 38.7 to 71.9 us) against 80 us; the 60 us aim is missed at slow_cold.
       *Open* at two crossings: in start-up at slow_hot and fast_passive_high, 3.6 V, the top
       plate's switches sit 0.63 to 0.67 V above their well (``make crossings``, doc/crossings.rst,
       run before the soft rails). With the soft rails (CI): startup_low 36.5 to 77.6 us, still
       inside 80 us; in start-up the top plate rises above its well by up to 0.18 V at slow_cold and
       by 0.49 V once at tt, 3.6 V, where the clamp first moves vclamp from its down to its up level
       during a lift (0.41 V with ngspice's KLU solver in the CI run of 2026-12-23); in the load step
       it sits 1.4 to 66 mV above its well at VIN 2.7 V (1.4 to 62 mV with KLU). Traced in
       single runs of 2026-12-22 (Design failures, Pump and clamp): the 0.49 V comes from the
       clamp's select, which closes whenever its level shifter has flipped, here 3 ns after phi2
       ended; the load-step figure from XW conducting below threshold while it is off at VIN 2.7 V.
       A clamp latch on a pump window moved vclamp inside that window in the VIN step, but start-up
       runs with it ran past the 30-minute limit, and it is not in the circuit.
   * - R15
     - The startup's well selector floats while VIN and VG are within about 1.1 V, so VG and node x
       sit 0.4 to 0.55 V forward into it at 2.7 and 3.6 V.
     - serious
     - The well follows the source node while the startup charges and VG once it is off, switched
       by the startup's own sequence, so it has no dead zone.
     - Own rows rating_low and rating_mid (CI): -0.093 to -0.176 V and -0.073 to -0.489 V, -0.073
       to -0.406 V with KLU (before
       the soft rails -0.332 to -0.381 V and -0.275 to -0.357 V). *Open*, on other blocks: in these
       start-up runs the worst five devices are the pump's and the comparator's, not the startup's.
       VIN step rows (CI): VOUT 1.7923 to 1.8625 V, margin -0.346 to -0.354 V, worst the startup's
       RC drive nodes (XTAP, XIDP), which a falling VIN leaves above it (Design failures, Startup
       and bias). Those nodes' capacitors returned to VIN behind buffered drivers gave -37 mV at tt,
       4.5 V, in a VIN step run of 2026-12-22, with the pump's XW now the worst; not in the circuit,
       for the same start-up run time.
   * - R16
     - The gate preset follows temperature alone, so at fast_cold and slow_hot the burst bench's
       loop is still slewing at its window.
     - moderate
     - The preset is the gate of a bench copy of one replica finger at the replica's current and
       source level. The crossings run from benches/crossings/crossings.toml, outside signoff/.
     - ``make crossings`` of 2026-12-22, on the circuit before the soft rails (doc/crossings.rst): the first decision reversal comes at 1.2 to 2.4 us at
       every crossing and VIN, before every window.
   * - R17
     - Magic's extraction has one instance per finger, about 1,600 devices, which takes a start-up
       run past signoff's 30-minute limit.
     - serious
     - make extract merges Magic's netlist into one device each for MN, MR and the MOS part of CG
       (total W and nf, summed junction areas, no m) and keeps every extracted capacitance; the
       rows simulate it through the ``extracted`` key.
     - The merged netlist matches the schematic in signoff's LVS and gives 33.9252 dB of core
       rejection at tt against 33.9255 dB from Magic's per-finger netlist. The 4.5 V start-up run
       at slow_cold took 8 min 25 s on it, timed as a single run on 2026-12-22. CI times per bench are in the README.
   * - R18
     - With the gate held only by CG the core's own bench is singular, or trivial.
     - moderate
     - VG through 1 GOhm from the VG that gives 1.8 V at 5 mA, found per corner; VL carries 40 uA;
       the VIN-to-VG capacitance is its own figure with a goal; the layout fault aims at LVS.
     - core_rejection (CI): 33.28 to 34.56 dB. VIN-to-VG capacitance 9.20 to 9.81 pF against a goal
       of 10.1 pF, 1.19 pF of it from the drawn wiring. The layout fault (replica source joined to
       VOUT) fails LVS.
   * - R19
     - Start-up at VIN 2.7 V reaches the window at 71.9 us at slow_cold against 80 us.
     - moderate
     - startup_low rerun after every change to the pump or startup; aim under 60 us.
     - startup_low (CI): 36.5 to 77.6 us over the three corners (before the soft rails 37.3 to
       62.7 us, first cut 38.7 to 71.9 us) against 80 us; the 60 us aim is missed at slow_cold.
   * - R20
     - With a 100 us ramp the startup releases at VL near 0.98 V and never re-arms; slower ramps
       leave the rail near 0.74 V.
     - serious
     - Charging depends on levels alone: while VL is below about 1.6 V (re-armed below about
       1.0 V), VG more than 0.13 V below VIN and VIN above about 2 V; no latch.
     - Own row startup_slow_ramp (CI): 81.5 to 90.9 us from the ramp's start against 180 us. Startup block bench on the follower core with
       a 1 ms ramp: release at VL 1.49, 1.59 and 1.38 V at tt, slow_cold and fast_hot. The
       whole-circuit 1 ms ramp ran once, at tt, on the circuit before the soft rails: in the window
       at 702.75 us against 1080 us (doc/crossings.rst).

Review of the second circuit
----------------------------

The second circuit (soft rails, kicked top-plate well, drawn core with its merged extraction) was
reviewed once it had landed, together with the plan for rebuilding the pump, clamp and startup.
Its findings belong to that rebuild, which has not been made yet, so most rows are still open and
name the run that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R21
     - The merged extraction counts each net's junction area twice, about 3 to 4 pF too much on VOUT.
     - moderate
     - Count each net's area once, with a test against the drawn diffusion.
     - ``make extract`` now checks the merged netlist against the drawn source and drain diffusion
       of each net, which KLayout extracts from the GDS, and stops on a difference over 1%. On the
       extraction of 2026-12-23 the merge gives 7,100, 6,400, 5,100 and 700 um² on VIN, VOUT, vss
       and VL, equal to the drawn figures (19,300 um² in all), where the summing merge gave 14,145,
       12,705 and 7,650 um² on the first three. The burst rows run on this merge in CI.
   * - R22
     - The thin PMOS was held to the thin NMOS's 0.3 V forward limit; the native NMOS had no rating.
     - moderate
     - pfet_01v8 held to 0.1 V forward, nfet_05v0_nvt rated.
     - The ratings table of ``letdown.ratings`` and two tests in ``tests/test_ratings.py``: a thin
       PMOS drain 50 mV above its well keeps 0.05 V of margin and one 150 mV above it is 0.05 V
       short; a native is held to 5.5 V across each pair and to 0.3 V forward.
   * - R23
     - CI's CPU grows past a small machine: about 355 time points a clock period, 3.0 million in the
       spec runs.
     - serious
     - Time points counted per run and budgeted (architecture, CPU time); leaner clock_gen.
     - Every bench deck and the model bench print their accepted time points (``rusage
       tranpoints``), and the README sums them per bench. The start-up runs now stop 20 us after VOUT
       first enters its window, which took them from 2.1 to 0.84 million points in the clean-clone CI
       run of 367dbb1; the whole run still took 3.6 million with the faults. *Open*: the leaner loop
       comes with the rebuild.
   * - R24
     - The load step's minimum is the thinnest window figure, and the budget does not stack on it.
     - moderate
     - make budget stacks control accuracy on the load step's minimum.
     - ``make budget`` now stacks control accuracy on the held-gate load-step droop of the follower's
       block bench (10 mA applied in 1 ns and held, gate floating on CG) at each corner. Run on
       2026-12-23 from the block benches at tt, slow_cold and fast_hot with the kit's mismatch
       coefficients (make mismatch not run that day), the thinnest stack is 1.6358 V at fast_hot
       (173.8 mV of droop and 14.4 mV of control accuracy), 15.8 mV above the window. The row's
       transistor figure there is 1.6576 V, because the loop wins back part of the sag.
   * - R25
     - Nodes that leave vss are kicked below it when their holder lets go first.
     - serious
     - A weak path holds each such node before its holder lets go.
     - *Open.* Pump block bench margin_v at VIN 2.7 and 4.5 V.
   * - R26
     - A thick NMOS cannot pass VG with its body on vss.
     - serious
     - Native nfet_05v0_nvt switches with bootstrapped gates.
     - *Open.* Pump block bench with 1.25 V phases at slow_cold; startup_low.
   * - R27
     - The VG bootstrap takes charge from CG each cycle.
     - serious
     - The charge counted in the steps, kept within 20% up against down.
     - *Open.* Pump block bench net steps; the model bench prints the up and down steps at each
       corner (1.85 to 2.00 mV up, 1.58 to 2.81 mV down on the present pump).
   * - R28
     - The first clock edges come while thick devices gated from VL are still off.
     - serious
     - en from the startup holds every booster low until VL passes about 1.15 V.
     - *Open.* Start-up rows' margin_v; slow-ramp row.
   * - R29
     - The time-point table did not close.
     - moderate
     - A table with the faults and a 16% reserve.
     - *Open.* The README's sum per bench, with the rebuild.
   * - R30
     - The static bench's operating point converges only through ngspice's transient fallback.
     - moderate
     - Every latch gets a defined start.
     - *Open.* signoff's note gone from the CI log.
   * - R31
     - Start-up into a 10 mA resistive load at VIN 2.7 V takes 92.5 us at slow_cold.
     - serious
     - A pump up slew of about 10 mV/us at slow_cold 2.7 V, or a faster precharge.
     - *Open.* Start-up into 10 mA at 2.7 and 3.6 V with the crossings.
