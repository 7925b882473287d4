Design review
=============

The plan was reviewed before any circuit was designed, by reading and by hand calculation, with a few
block simulations of the follower and comparator. The table below keeps each finding with the run that
now covers it and the figure that run gave on the first-cut transistor schematic. Rows marked *open*
are still listed in ``signoff/pending``.

Unless a row names another run, the figures come from ``signoff run signoff/letdown_rail.toml`` as
``.ci/run`` ran it on a clean clone on 2026-12-21 (build/signoff/letdown_rail/spec), and from the
block benches run with ``make blocks`` (build/blocks) on the same day.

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
     - Thick-oxide clock input stage on VL; margin_v over every terminal pair of every kit device.
     - rating row (startup bench at 4.5 V, every corner): -1.15 to -1.26 V, missed on junction forward bias in the pump and startup. The clock pin reaches 1.98 V at fast_hot on thick-oxide gates only, whose gate-oxide margin is 3.49 V at the least (fast_hot). *Open.*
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
     - MN in wide fingers; one extracted static run timed at the first layout landing.
     - Not run yet: the core is not drawn. The schematic run times per bench are in the README.
   * - R9
     - Settled VG spans about 0.3 V over corners, so a bench started from one VG is still slewing
       when it measures.
     - moderate
     - VG preset from the temperature for the first 1 us; every bench prints the first decision
       reversal and its measurement refuses a window in which the loop still slews.
     - static at every corner and mismatch sample: first reversal at 1.2 to 2.4 us, before the 14 us window; burst, dc_load and rejection: 1.2 to 1.8 us, before their windows from 4 us (burst, dc_load) and 6 us (rejection).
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
