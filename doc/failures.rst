Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that went in.

Loop and benches
----------------

- **VL moved with the simulator tolerance.** The whole-loop static run settled VL 13 mV lower with
  ngspice's default ``reltol`` (1e-3) than with 1e-4. Cause: the StrongARM resolves about 1 mV at
  its inputs, which is the default voltage tolerance at 1 V. Fix: the row benches run at
  ``reltol=3e-4`` (within 6 mV of the 1e-4 result, 40% faster), and the comparator block bench at 1e-4.
- **Start-up never reached the window.** At typical, VIN 3.6 V, the startup released VG at 2.49 V
  with VL at 1.42 V and VG then stayed there. Cause: the first comparator took random decisions at
  that VL (up on about half the cycles with vfb 0.28 V below vref). Fix: the comparator below.
- **Planted divider fault not caught.** With the tap one segment off, VG has 0.1 V to slew, so the
  static bench refused its window as still slewing and printed no figure, which is no catch. Fix:
  the static bench settles for 14 us before its 4 us window.
- **Rejection window refused at its own end.** 6 us plus ten 1 us periods came out a rounding step
  past the 16 us stop time. Fix: the window check allows a relative slack of 1e-9 and the bench runs
  to 16.2 us.
- **VOUT below vss at power-up.** The startup bench first loaded VOUT with an ideal 100 uA sink,
  which pulled the unpowered rail to -0.29 V and forward-biased the follower's source junction.
  Fix: the background load is 18 kOhm in the startup bench, so it draws 100 uA only at 1.8 V.
- **Every net saved made a 940 MB waveform.** ``save all`` also keeps the models' internal body
  nodes. Fix: a generated ``.save`` list of the rail's own nets (``python3 -m letdown.nets``), kept
  equal to the cells by a test.

- **Loop still slewing at the crossings.** The gate preset followed temperature alone, so at
  fast_cold and slow_hot the burst bench refused its window, with the first reversal at 4.2 to
  8.2 us in the review of the first cut. Fix: the preset is the gate of a bench copy of one replica
  finger at the replica's current and source level, which follows process, temperature and VIN.
  The first reversal now comes at 1.2 to 2.4 us at every crossing (make crossings of 2026-12-22).
- **Brown-out recovery printed as a few ps.** VOUT was already back in its window at the instant
  VIN regained its level, so the figure read 2.2e-5 us and the unit check refused it. Fix: the
  recovery is timed from the start of VIN's return ramp.
- **Event margins read through the bench's own preset.** The VIN step bench at tt, 2.7 V, gave -1.11 V
  at the first cut's XR2 in the first microsecond, while the preset held VG from the operating point.
  Fix: the event benches read margins from the settled window on (4 us), and only for the regulator's
  own devices. Start-up from every node at 0 stays the bench for margins at power-up.
- **Planted divider fault refused as still slewing (fast_hot, 2.7 V).** The faulted loop has about
  0.11 V of VG to climb at about 9.3 mV/us, and its first reversal came at 13.0 us, inside the
  1 us that the check keeps before the 14 us window, so the run gave no figure and the fault was not
  caught (clean-clone CI run of 2026-12-22 on the soft-rail circuit). The VG slope was the same as on
  the circuit before it (9.8 mV/us); that run had passed on a single early reversal at 8.4 us. Fix:
  the static bench settles for 16 us before its 4 us window.
- **CI stopped at its two-hour limit.** CI's run of the soft-rail circuit on 2026-12-22 spent
  6,517 s in the spec check and was stopped at 7,200 s, during the planted fault. A clean-clone run
  here on the same circuit that day spent 6,397 s in the spec check: a time step of the whole
  circuit took about 12 ms with eight runs at once, against about 4.7 ms in the 47.8-minute run
  earlier that day, and each start-up run (about 190,000 steps) took 2,236 to 2,521 s. In
  regulation the circuit takes about 355 steps per 200 ns clock period, most of them within 20 ns of a clock edge; there a
  third-difference estimate of the truncation error, taken from the saved nets, is largest on the
  phase outputs, which alternate by about 0.4 mV from step to step. Fix: ngspice's KLU solver (the
  static run at tt, 3.6 V took 263 s against 362 s for about the same number of steps, VOUT within
  0.2 mV); the static run stops at 10 us where the loop has settled from its preset (17,700 to
  19,500 steps against about 36,000) and runs on to 20 us only where it still slews; the start-up
  runs end at 100 us at 3.6 and 4.5 V, where VOUT settles by 25 us; the slow ramp ends 20 us after VOUT enters its window or after
  the ramp's end, whichever is later. The next clean-clone CI run (2026-12-23) took 87.2 minutes,
  4,573 s of it in the spec check. Every row kept its status. The rating at tt, 3.6 V read -0.406 V
  against -0.489 V, the load-step rating at fast_hot, 2.7 V -0.062 V against -0.066 V, and VOUT at
  10 mA DC 1.7175 V against 1.6994 V; the other worst figures moved by at most 1.5 mV, 1.6 uA and
  0.01 us. That is under the two-hour limit, but not under the 30-minute aim.
- **Slow ramp held VL at 1.664 V at ngspice's default tolerance.** To halve its time steps, the slow
  ramp was run at reltol 1e-3. Its settling time matched (81.51 against 81.48 us at tt), but the
  loop then held VL and VOUT at 1.664 V instead of 1.825 V, so the figure came from a wrong run. The
  cause was not traced. Not kept: the ramp stays at the row benches' 3e-4. Also tried on the static
  run at tt, 3.6 V: gear integration took 55,450 steps against 35,147, and trtol 14 cut the steps by
  30% but moved VOUT by 3 mV against reltol 1e-4; neither is kept.

Comparator and clock
--------------------

- **Comparator hold-latch stack nodes reached 2.29 V.** The NOR latch's PMOS stacks floated while VL
  was at 1.83 V, past the thin-oxide VDS rating. Fix: a cross-coupled latch with ratioed set and
  reset pull-downs, which has no series stack.
- **Clock stack nodes kicked 0.15 to 0.27 V past the rails.** The dead-time inverters' series pairs
  and the phase-gate NAND stacks floated. Fix: one device of double length in place of each pair,
  and a keeper on each NAND stack node.
- **Thick clock-input drains kicked past VL and vss.** The pin's 1 ns edges kicked them by up to
  0.17 V, most while VL was still near 0. Fix: a 0.9 poly divider into a thin-oxide inverter, so the
  pin meets only resistors and no gate sees more than 1.78 V.
- **Comparator bench about 50 times slower at reltol 3e-4, with false gate-to-drain readings at
  1e-3.** Fix: the ramp runs at 1e-3 and a separate 3 us rating run at 3e-4.

- **StrongARM left unresolved in the loop.** The first comparator (reset devices on its sense nodes,
  a fast 1/0.15 tail) resolved in its own bench at ``reltol=1e-4`` and a 0.1 ns step, but in the
  whole loop at the row benches' tolerance both outputs often sat at 0.87 V for the whole strobe, so
  the hold latch kept its old decision. At VIN 2.7 V the loop then ran a slow 20 mV limit cycle on VG,
  and at start-up it decided up only half the time. Its sense nodes also rose to 2.3 V at fast_hot,
  where one device pair saw 1.99 V against the 1.95 V thin-oxide rating. Fix: a second design with an 8/1 pair, a slow 0.42/2 tail and reset on
  outa and outb only, which resolves every strobe in the loop (tt, 2.7 V, 25 strobes checked).

- **Decision held at 5 mV of input.** The set-reset latch loaded outa and outb unequally, so the
  comparator had a memory and about 6 mV of hysteresis. Fix: equal inverters on outa and outb ahead
  of a NOR set-reset latch.
- **Strobe missing at VL of 1.1 V.** A balanced inverter sensing the strobe ramp never tripped at
  slow_cold, because the thick and thin PMOS thresholds approach VL there. Fix: a falling ramp sensed
  by a ratioed NMOS stage whose load runs only in phi2, started from clk.
- **Strobe too early.** The first RC gave a 30 ns strobe delay. Fix: longer poly.

- **Trapezoidal ringing read as overshoot.** Thin-oxide logic nodes settle in tens of ps, and at the
  row benches' time step (1 ns, 5 ns at most) the trapezoidal rule rang 0.12 to 0.16 V past VL on
  the phase predrivers and the hold latch, while a 0.05 ns step showed +0.07 V of margin on the same
  cells. Fix: 20 fF of MIM on each fast node (32 fF on clk_cmp), and the clock and comparator block
  benches rate at both steps.
- **Long-channel logic kicked its own output.** l=0.5 predrivers sent set1 to -0.15 V and drive1n to
  1.98 V, and the l=1 dead-time inverters lifted clear1 60 mV above VL. Cause: a long holding device
  passes its own gate edge into the node it holds through its channel charge. Fix: l=0.15 throughout,
  with the dead-time poly lengthened from 150 to 195 um to keep 5 ns.
- **Strobe capacitance moved the regulation point.** 50 fF on clk_cmp with 30 fF on sense_n put the
  static VOUT at 1.8374 V instead of 1.8216 V, with no change in the comparator's own bench. The
  mechanism was not found. Fix: 32 fF and 20 fF, which give 1.8240 V.

Pump and clamp
--------------

- **Top plate above its VG well on every lift.** The transfer needs the top plate above VG, so the
  top-plate PMOS with their wells on VG forward-biased by 0.2 to 0.4 V. Fix: the wells sit on their
  own node, kicked about 0.1 VIN above VG through a MIM before the lift and pulled back to VG after.
- **Gate-restore pair forward-biased in start-up.** XR1 and XR2 sat about 1.2 V above their VG well
  because the coupling caps rode up with VIN while VG was low. Fix: the top-plate gates are driven
  straight from VIN-domain inverters, because VG never sits more than about 0.4 V above VIN, and the
  capacitive level shifter is gone.
- **Level-shifter drains kicked by their own gate edge.** Only a weak l=2 load held them, so they went
  0.4 to 0.7 V past a rail. Fix: cross-coupled NMOS keepers and neutralising MIM from the opposite
  phase, which leave about 0.13 V.
- **Bottom plate below vss.** It fell 0.22 to 0.42 V when the top plate came down while only a weak
  switch held it. Fix: a narrow pair brings the top plate down from VG while the bottom plate is
  still on the lift, and the wide pair follows.
- **Decision reaching vclamp during the lift.** It lifted the top plate 0.3 V above its well at
  fast_hot. Fix: the clamp's select is delayed until the top plate sits on vclamp.
- **Well kick ending too early.** It fell while the top plate was still at VG. Fix: the kick ends
  from the slow-rise node of the sequence.
- **Down level sagged to 0.47 V at slow_cold 2.7 V.** The new sequence draws 4 to 7 uA from a buffer
  that gave about 4 uA. Fix: the buffer's tail and output mirror doubled.
- **vclamp collapsed by up to 1.2 V.** Lift and hold overlapped and the lift reset slowly. Fix: hold
  closes one gate after the lift opens, with a sharper reset and a slow return of hold.
- **Level shifters powered up in the wrong state.** Fix: the stronger halves swapped, checked in the
  pump start-up deck.
- **Well lagged VG by 83 mV at the start of the ramp.** A PMOS cannot pass VG below its threshold.
  Fix: an NMOS in parallel with the well's return switch.
- **Series-PMOS stack nodes of the pump's NOR gates kicked 0.45 to 0.71 V above VIN.** In the
  whole-circuit runs the lift gate's stack node floated whenever its VIN-side PMOS was off. Fix: a
  keeper NMOS on each NOR stack node of the pump and a keeper PMOS on each NAND stack node of the
  clamp, both gated with the outer device. The VIN step bench at fast_hot, 4.5 V, went from -0.453 V
  to -0.379 V, and the rating row from -0.71 to -0.36 V.

- **Down step half size.** The bottom plate was released before the top plate had reached VG, so it
  rode up with the top plate. Fix: a slower release through long-channel delay stages and a wider
  hold NMOS.
- **Top plate short of vclamp at slow_cold.** The top-plate PMOS with its well on VG was starved by
  body effect. Fix: larger coupling capacitor on its gate and a wider device.
- **vclamp sagged during the lift at slow_cold.** Fix: wider select and lift PMOS.
- **Slew under 7.5 mV/us at the fast corners.** Fix: Cp raised from 0.67 to 0.80 pF.
- **VIN current over budget.** Oversized coupling capacitors and crowbar current on the slow
  level-shifter edges. Fix: minimum first inverters and smaller coupling capacitors.

- **Logic drains past their rails on every edge.** A thick NMOS holding its drain at vss couples the
  rest of its gate swing into that drain as it turns off, and nothing holds it then; an inverter
  holding its output in the linear region passes Cgd dV/dt times its on-resistance. Both gave 10 to
  300 mV against an allowance of about 2 uV at vss. Fix: the VIN-domain logic of the pump and clamp
  runs between soft rails (sl above vss, sh below VIN, fed by resistors and decoupled by MIM) while the
  substrate and wells stay on the true rails. In the pump block bench at tt this took the pump's
  devices below zero from 63 to 15 at once.
- **Level-shifter drain released while kicked.** Its keeper was gated by the opposite node, which
  falls at the same moment. Fix: the pump's keepers are gated from copies of the opposite side a few
  gates later (b2 and t2p), and the clamp's shifter is cross-coupled through RC.
- **Coupling caps kicked the thin phase and decision drivers.** The neutralising MIMs of the pump's
  and clamp's shifters threw the 4.5 V edges back onto phi2, phi2b, up and upb (up to 0.18 V past a
  rail). Fix: removed from the phases; in the clamp they hang on the filtered gate nodes, which took
  the kick on up and upb from 120 mV to 2 to 16 mV.
- **Shifter stuck with a starved pull-down (clamp, slow_cold 4.5 V).** Behind a 72 kOhm soft ground,
  an unflipped shifter drew 8 uA through its load and lifted sl to 0.58 V, a stable state. Fix: the
  down buffer's currents hold the clamp's rails through about 30 kOhm, and the loads sit on their own
  rail behind about 400 kOhm.
- **Crowbar current lifted the clamp's sl to 0.5 V** with alternating decisions at slow_cold 4.5 V,
  so the select came after the lift. Fix: narrow select gates.
- **Stack node 0.15 V over sh in the whole circuit.** The keeper pulled up a node with only junction
  capacitance. Fix: 8 fF on each stack node.
- **Clamp logic flipped while VIN ramped through 1.2 V.** It resolved below the sum of the NMOS and PMOS thresholds, where its
  nodes float. Fix: each capacitor behind a resistor returns to the rail its node takes in the
  power-up state, so the logic powers up already settled. The clamp now powers up selecting the down
  level, because with up selected the pump's own power-up pulled vclamp 1.7 mV below vss.
- **Up-buffer tail below vss at VIN 0.05 V.** ut floated while nbias was 0. Fix: 18 fF from ut to VIN.
- **40 kOhm pump rails stalled the delay chain at slow_cold.** Fix: 22 kOhm.
- **Pump reversed at slow_cold.** The hold, slowed by a large cap, was still rising at the next
  phi2, so the bottom plate never returned. Fix: a small hold cap and a narrow switch that starts the
  return.
- **Whole-circuit start-up stalled at VOUT 1.58 V (slow_cold 2.7 V).** With the pump's shifter and
  liftb on sl, low VL and a 1.74 V up level left the shifter 15 ns late and the lift PMOS about 0.3 V
  short of gate drive. Fix: shifter and liftb on a stiffer third rail sb, the lift PMOS 4 um, and a
  block bench with 1.45 V phases and VG at its post-release value (benches/blocks/pump_low.sp).
- **Timestep too small at slow_cold in the pump benches.** Fix: gear integration there.
- **Bottom plate below vss in start-up.** The wide top-plate pair closed at a fixed delay while the
  top plate was still 0.8 V above a collapsed vclamp, and the rest of the swing pushed the bottom
  plate to -0.26 to -0.33 V. Fix: XB1H, 6 um, connects the bottom plate to vclamp from the end of phi2
  until the lift, and the narrow top-plate pair is stronger (0.84 um). Widening XB1 instead raised the
  top plate above its well during the lift, so the lift path stays narrow.
- **Slower c1 broke the change of decision.** Delaying the wide pair further by a slower c1 left the
  top plate on the old level after a reversal. Reverted.
- **Shifter drains 92 and 43 mV below sb.** The 0.2 ns phi2b edges reached the 8 um pull-downs and
  coupled through Cgd faster than the keepers hold. Fix: about 2 ns of RC (30 kOhm and 50 fF) from
  the phases to the pull-down gates (nets f2 and f2b).
- **kd below vss at the start of phi2.** wn fell and pulled kd through XP24. Fix: a wider XNKD and a
  larger XCKD.
- **liftb below sb** when the clamp dropped vclamp in phi2, through the gate charge of XB2. Fix: XN20
  1.26 um.
- **vclamp moved while the top plate was still on its way down from VG (open).** The clamp's select
  closes the new level's switch a few ns after its level shifter flips, and that flip can end at any
  time in the cycle. In start-up at tt, 3.6 V (VL 1.35 V), the shifter took about 100 ns to flip
  and the up switch closed 3 ns after phi2 ended, with the top plate still on VG (2.39 V) and the
  bottom plate on vclamp through XB1H, so the bottom plate followed vclamp up by 1 V and lifted the
  top plate to 3.26 V against its well at 2.78 V: the -0.49 V of rating_mid (start-up bench, tt,
  3.6 V, run of 2026-12-22 on the present circuit). In the VIN step at tt, 4.5 V, vclamp moved
  17 ns after phi2 ended, before the wide pair closed (19.5 ns) and before XW closed (25 ns).
  Tried: a latch in the clamp that passes the shifter's state on only while a pump window is high,
  from the close of XW to the opening of the lift. In the VIN step at tt, 4.5 V, vclamp then moved
  40 ns after phi2 ended, inside that window (30 to 65 ns), the rows held (VOUT 1.7935 to 1.8577 V)
  and static at tt, 3.6 V, read 1.8244 V and 335.4 uA. But every start-up run with it (tt, 3.6 V;
  slow_cold, 2.7 and 4.5 V) ran past signoff's 30-minute limit with four to eleven simulations
  sharing the machine. Run in ngspice outside signoff, with one to three other runs beside it, the
  tt start-up took 2,154 s for 196,936 time steps, against 495 s for the present circuit's first
  60,251 steps in the same conditions, so the latch and the startup change
  below cost about a third more time per step rather than more steps. The present circuit itself
  took 1,752 s for that run on the same day, so the latch is not in the circuit until the run time
  is brought down. The latch as tried also takes set and reset from the shifter's two sides, which
  can both read high while it flips; they should come from one side and its complement.
  With the KLU solver (clean-clone CI run of 2026-12-23, 86bc83b) the same start-up gave -0.41 V:
  phi2 ended at 17.203 us, vclamp rose from 0.68 to 1.68 V over the next 1 to 6 ns, with the top
  plate still on VG (2.39 V), and the top plate reached 3.18 V against its well at 2.78 V.
- **Top-plate well below VG at VIN 2.7 V (open).** XW's gate sits at sh while it is off, 0.15 V
  below VIN, and the kicked well, at VG + 0.2 V with VG near 2.9 V, is 0.59 V above it at fast_hot,
  2.7 V. XW then conducts below threshold through the lift, vw loses about 60 mV before the kick
  falls, and the kick's fall leaves it 62 to 67 mV below VG until XW closes, which is the XT3 and XW
  figure of load_step_rating (load step, fast_hot, 2.7 V, runs of 2026-12-22). At tt, 4.5 V, sp and
  t2n rising before XW opened at the start of phi2 left a further few mV. Tried: XW's gate as a NAND
  of t2p and the delayed kick, so that XW opens one gate after phi2 starts, before sp and t2n move:
  -37 to -32 mV in the VIN step at tt, 4.5 V, and no gain at fast_hot, 2.7 V (-67 mV). Not kept.
  The fix needs XW's off gate at or above the kicked well without drawing charge from it. Read again
  from the load step at fast_hot, 2.7 V, in the clean-clone CI run of 2026-12-23 (86bc83b): the
  kick took vw to 0.224 V above VG, while sh, and with it XW's gate, sagged to 2.30 V (0.40 V below
  VIN) as the kick rose. With its gate 0.58 to 0.84 V below vw, XW conducted, and vw fell to
  0.171 V above VG within about 30 ns. The kick then fell in about 4 ns and left vw 58 to 64 mV
  below VG for about 2 ns, until XW's gate came down. A gate driven
  from VG, which sits above VIN at 2.7 V, would hold XW off, but it draws its gate charge from VG
  each cycle (about 0.15 pC, estimated from XW's gate area, against about 0.8 pC for one of the
  loop's 2 mV steps on CG's 400 pF); not tried.

Follower core layout
--------------------

- **Outer diffusion on the wrong net.** The outer region at the right end followed the drain parity
  rule, so its dummy became a VIN-to-VOUT device gated by VIN. Fix: each outer region takes the kind
  of the region inside it.
- **Dummies counted by LVS.** Dummy gates tied to vss were extra devices. Fix: each dummy's gate is
  tied to its own outer diffusion, which makes it a shorted dummy.
- **Merge read its own output.** With the extracted key set, signoff extract writes the project's
  netlist rather than Magic's. Fix: the path is a variable that make extract clears.
- **Via enclosure.** The shortened drain met1 left end vias with 0.07 um enclosure (via.5a). Fix: the
  met1 segments run 0.1 to 0.15 um past the straps.
- **VIN-to-VG capacitance read 0.** The bench's VIN source had no AC magnitude. Fix: ``ac 1`` on VIN.

Startup and bias
----------------

- **Startup well floated in a dead zone.** The cross-coupled selector left the well undriven while VIN
  and VG were within a threshold. Fix: the well is switched by the startup's own state (the source
  node while it charges, VG once it is off) through an ordered sequence.
- **Release never re-armed.** A latch was set by the VG detector at a low VIN on a slow ramp. Fix:
  charging depends on levels only, with hysteresis from the bias-fed load on the VL detector.
- **VL detector stuck mid-rail at 4.5 V, drawing 60 to 85 uA.** It sat on the soft ground, which the
  first inverter's crowbar current lifted. Fix: the detector returns to vss and its first inverter
  is long.
- **12 to 17 uA in the off state.** The dg keeper pulled current through ROFF and the detector pair.
  Fix: dg is held at VIN instead.
- **Well and source node forward at power-up.** The PMOS switches cannot pass VG near 0. Fix: NMOS
  devices beside XP2 and SX, and the well coupled to VIN more strongly than the source node.
- **pb 0.14 V above VIN and only about 15 uA of source at slow_cold 2.7 V.** XP1's wide gate reached
  pb through a weak pass device. Fix: XP1 mirrors pb at all times, with a series switch at its drain
  and a strong keeper on its drain node.
- **Long-L inverters kicked their own outputs 0.05 to 0.14 V past VIN.** Fix: RC-filtered control
  nets and short-L drivers with slow inputs.
- **Switches too weak on slow ramps at VIN 1.1 to 1.4 V.** Fix: a VIN check near 2 V that reads low
  while the bias is off.
- **Source node 14 mV above VIN at 2.7 V.** The pump lifted VG while the release sequence was still
  running. Fix: the near-VIN signal stops the source at once.

- **No model above L of 20 um.** ngspice rejected a 40 um thick-oxide PMOS ("could not find a valid
  modelname"). Fix: one device at 20 um.
- **Floating node kicked to 4 V.** A series pair of long PMOS left a floating middle node. Fix: one device.
- **VL trip too high.** The VL detector tripped near 1.68 V. Fix: shorter detector device, trip about 1.44 V.
- **Release latch half-set at slow_cold.** Fix: stronger set devices and a longer hold device.
- **Start-up too slow at slow_cold, 3.6 V.** The startup released at VL 1.46 V (VG 2.65 V), and the
  pump needed 70 us for the rest, so VOUT settled at 95 us against 80 us. Fix: the VL detector's
  device lengthened from 5 to 9 um, so release comes at VL 1.66 to 1.68 V and the rail settles in
  20 to 24 us at 3.6 V.
- **Start-up stuck at VIN 2.7 V, slow_cold.** Release there comes from the VG detector at VG 2.45 V
  and VL 1.30 V. The clamp's bias follows VL, so its up buffer had a 0.6 uA tail and held the up
  level at 1.15 V against 1.6 V, and the pump stepped VG down on up decisions. Fix: the up buffer's
  tail widened to 5 uA at typical; the rail now settles in 72 us at slow_cold, 2.7 V.

- **sl kicked below the substrate in load steps.** While the startup idles, sl sat at vss, and the
  VG dip coupled into it by 0.1 to 0.3 mV. Fix: a trickle of 0.5 to 1.7 uA from VIN holds sl 5 to
  17 mV above vss, with 20 fF on the trickle's middle node, which otherwise rose 0.37 mV above VIN
  at the start of the ramp.
- **RC drive nodes above VIN in the VIN step (open).** The startup's control nets that idle at VIN
  (stage_a_n to stage_e_n, run_n, bias_off, vg_near, vin_low, vl_good) hold their 0.5 pF to vss, so
  when VIN falls by 1.8 V in 1 us each discharges through its 2 MOhm into the driver's drain, which
  is then 0.35 V above VIN at XTAP (VIN step bench, every corner, CI run of 2026-12-22). Tried:
  those capacitors returned to VIN. The VIN step at tt, 4.5 V, went to -63 mV (stage_a_n still
  0.12 V above VIN through XP2's gate capacitance to its well), but the nodes then powered up high,
  and in start-up at tt, 3.6 V, VG ran 0.235 V forward into the blocking switch's well and the rail
  settled at 27.3 us instead of 19.6 us. Reverted; the fix still needs a power-up state for those
  nodes that matches the sequence. Second try: the capacitors of stage_a_n to stage_e_n, run_n and
  vin_low to VIN, since those nodes also power up high; step A's weak inverter, whose drain took
  XP2's gate charge, buffered by two inverters and widened three times with its NMOS; and vl_good,
  bias_off and vg_near, which power up low, driven through two-inverter buffers with their
  capacitors to VIN. VIN step at tt, 4.5 V: -0.351 V went to -0.037 V, with the pump's XT3 and XW
  now the worst and XTAP at -4 mV. With vg_near's capacitor on VIN and no buffer, its weak
  detector could not pull it down while VIN ramped, and run waited until the ramp ended, 5 us late
  (start-up at tt, 3.6 V, first 45 us). The start-up runs with this and the clamp latch above ran
  past the 30-minute limit, so it is not in the circuit either.
- **x1 above VIN when the bias stopped.** Fix: XPPB l=4 and 3 pF from pb to VIN, which also cut the
  re-arm kick on pb from 9 to 17 mV to about 1 mV. Doubling XPK instead raised the start-up peak
  current from 552 to 829 uA and was reverted.

Device ratings
--------------

The rating rows are still missed after four rounds of mends, each judged by the start-up bench with
margins read to the simulator's resolution:

- **First cut:** -1.15 to -1.26 V at 4.5 V, 152 of 223 devices below zero (CI run of 2026-12-21,
  margins read with no allowance).
- **Block mends:** the pump rebuilt with VIN-gated top-plate switches and a kicked well, the startup
  rewritten to run by levels, the comparator's hold latch and the clock input replaced. -0.69 to
  -0.72 V at slow_cold, 159 to 162 of 317 to 327 devices below zero.
- **Stack keepers:** a keeper on every series-stack node of the pump and clamp. -0.27 to -0.38 V
  over every corner and VIN, 159 to 177 of 333 devices below zero (CI run of 2026-12-22).
- **Soft rails:** the VIN-domain logic of the pump and clamp between soft rails, RC-slowed phases
  into the shifters, node caps on the fast thin-oxide nodes, the startup's trickle (the entries under
  Pump and clamp, Comparator and clock and Startup and bias). Start-up: -0.07 to -0.18 V at every
  corner and VIN but one, and -0.49 V at tt, 3.6 V, with 20 to 29 of 389 devices below zero and at most
  3 by more than 100 mV. Load step: -1.4 mV to -66 mV with 2 to 5 devices below zero. VIN step: -0.35 V,
  17 to 25 devices (clean-clone CI run of 2026-12-22 on that circuit).

After the soft rails, what is left is the pump's top plate above its well (XT1W and XT3, the well
vw behind XW) in start-up, while VIN is still low and vclamp sits above VG, and in steady state by a
few to 66 mV at VIN 2.7 V; the first clock edges after the startup (2 to 78 mV on the pump's lift and
pair gates); the comparator's output PMOS in start-up; and, in the VIN step, the startup's RC drive
nodes, which a falling VIN left above it.

Before the soft rails, what was left was switching over- and undershoot. An inverter's output is
kicked past its rail through its own Cgd and the next stage's Miller charge while its input edge
outruns the device that holds it. A plain chain of thick-oxide inverters with 1 ns edges at
slow_cold, 2.7 V, overshot its rails by 15 to 160 mV in a block run, and the margin allows about 1 mV
at a 1.8 V rail. The soft rails answer this in the pump and clamp by keeping every logic drain
inside its substrate and well by more than its kick, and the node caps answer it in clock_gen and
the comparator.

Behavioural model
-----------------

- **The loop swung further than one comparator with a single trip level allows.** In the model
  bench's loop run at tt, 3.6 V, the free-running loop took four to five decisions in a row each way,
  VG swinging about 10 mV, where a comparator with one trip level and one period of latency
  reverses within two steps. Cause: the decision reverses only once VL at the strobe has passed
  the trip level by about 1 mV either way, 1.7 to 2.4 mV of hysteresis over the three corners, from
  the lag of the divider tap and the comparator's memory of its last decision. Fix: the model's
  comparator has a trip level and a hysteresis, both read from the loop run's reversals.
- **The planted pump fault was not caught by the limit cycle row.** With the pump capacitor four
  times too large, the static runs at typical gave a limit cycle of 16.5 to 23.2 mV over VIN and a
  quiescent current of 348.6 to 361.5 uA, against 20 mV and 350 uA. The fault's first entry named
  the limit cycle row, and the CI run of 8d445cb reported no catch: at slow_cold, 2.7 V, the faulted
  loop took up decisions throughout the window, so that run gave no figure, and signoff counts a
  row with a missing value as an error, not as a fail. Fix: the entry names the quiescent current
  row, which runs at typical, 3.6 V alone and went from 333.3 to 352.8 uA in that run. The step
  moves first, so the margin of the catch is thin (2.8 uA), which the fault's comment says.
- **The model's loop run settles low at slow_cold.** In the CI run of 8d445cb the model bench's loop
  run at slow_cold limit-cycled about VL = 1.815 V, where the whole circuit's static run at the
  same corner and VIN settled at 1.831 V, so the model's settled VOUT sits 17 mV low and its burst
  minimum 10 mV low. At tt and fast_hot the two agree within 2 mV. The loop run leaves out only the
  startup and the bench's gate preset circuit, and its reference and clock are the rail's. Cause:
  not traced. Fix: none yet; the model still meets its 25 mV row there.

