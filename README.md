# letdown-rail

letdown-rail is a capacitor-less series regulator in SKY130. It makes the 1.8 V core rail of a wearable sensor hub straight from its 2.7 to 4.5 V battery, and holds VOUT within 1.62 to 1.98 V through 10 mA load bursts with 1 ns edges, with no capacitor outside the chip.

The pass device is a large thick-oxide NMOS source follower whose gate sits on a large capacitor, so the follower answers a load step on its own. A clocked bang-bang loop sets the DC gate voltage. It compares a matched replica follower (never VOUT) against the 1.2 V reference once per 200 ns clock period, and moves the gate one small charge-pump step up or down. The replica's source is also the local 1.8 V rail (VL) on which the loop's thin-oxide circuits run. The architecture adapts G. W. den Besten and B. Nauta, "Embedded 5 V-to-3.3 V Voltage Regulator for Supplying Digital IC's in 3.3 V CMOS Technology", sections II.A to II.G.

```
 VIN 2.7-4.5 V --+---------------+-------------------------+-------------------------+
                 |               |                         | drain                   | drain
            +----+----+   +------+-----+              +----+-----+           +------+------+
            | startup |   |   clamp    |--- vclamp -->|   pump   |           | main MN     |-- VOUT --+-- core load
            +----+----+   +------^-----+              +--+----^--+           | replica MR  |-- VL     +-- output_cap
                 | precharge     | up, upb                |    | phi1, phi2   +------^------+   (local 1.8 V)
                 +---------------+-------- VG ------------+    |                     | VG        +-- divider -- vfb
                                 |                             |                     |           |
                                === CG                   +-----+-----+          +----+-----+  +--+---------+
                                                         | clock_gen |<-- clk   |   bias   |  | comparator |<-- vref
                                                         +-----------+          +----------+  +------------+
```

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vin | supply | 2.7 to 4.5 V | battery, the only supply |
| vss | ground | 0 V | substrate and every return |
| vout | output | 1.8 V, window 1.62 to 1.98 V | no external capacitor; the core is 50 pF, 100 uA and bursts |
| vref | input | 1.2 V | from a source of 10 kOhm |
| clk | input | 0 to 1.62..1.98 V, 5 MHz | from a source of 1 kOhm, 1 ns edges |

## Blocks

Each block is one hand-written SPICE subcircuit under `cells/`, and `cells/letdown_rail.spice` only wires them.

| Cell | Contents |
|---|---|
| follower_core | MN (25,000/1 um, 1,250 fingers), replica MR (2,800/1 um, 140 fingers) in four groups about the array centre, CG of about 400 pF (thick-oxide MOS with MIM over it); drawn by `layout/follower_core.py` |
| output_cap | about 195 pF on VOUT, thick-oxide MOS with MIM over it |
| bias | poly resistor from VL into a thick NMOS diode (nbias); sinks of about 250 uA on VOUT and 20 uA on VL |
| divider | 38 equal res_high_po segments at about 10 uA, tapped 25 up (VL = 1.824 V); 47 pF of thin-oxide VL decoupling |
| comparator | 1 pF on each input, StrongARM with an 8/1 um pair, cross-coupled hold latch with ratioed set and reset, copy latch transparent while phi2 is low |
| clock_gen | poly divider (0.9 of the pin) into a thin-oxide inverter, non-overlapping phi1/phi2 with about 5 ns dead time, strobe about 60 ns into phi2 |
| clamp | PMOS-diode divider of VG (13 nA), up and down level buffers at 2/3 and 1/3 of VG, level-shifted and delayed select; its VIN-domain logic runs between soft rails |
| pump | Cp of 0.8 pF MIM, top-plate PMOS switches gated from VIN with their wells on a node kicked above VG for the lift, VL-to-VIN phase level shifter with keepers, sequenced bottom plate; its VIN-domain logic runs between soft rails (sl above vss and sh below VIN, fed through poly resistors and held by MIM), with the substrate and wells on the true rails, which the architecture does not have |
| startup | VIN-biased source of about 60 uA into VG, run by levels alone: while VL is below about 1.6 V (re-armed below about 1.0 V), VG is more than 0.13 V below VIN and VIN is above about 2 V; its blocking switch's well follows the source node or VG |

## Results

Every figure below is from `signoff run signoff/letdown_rail.toml` as `.ci/run` ran it on a clean clone of commit 367dbb1 on 2026-12-23 (its build/signoff/letdown_rail/spec/table.md, copied here; the rejection row's text is the lock's present wording, which names the tone as 100 mV amplitude). In every row the follower core is simulated as its merged extraction from the drawn layout (`make extract`), and the other blocks as transistor schematics with estimated wire loads, which is why signoff labels each status "on the schematic". Rows marked (extracted core) are therefore judged on the extracted core, and the others on the same netlist. The behavioural model's row compares the model with that same netlist.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT minimum through the burst pattern, typical corner alone | at least 1.62 | 1.7376 | V | tt | 1.7376 | 1.7376 | met on the schematic |
| VOUT maximum through the burst pattern, typical corner alone | at most 1.98 | 1.8288 | V | tt | 1.8288 | 1.8288 | met on the schematic |
| VOUT minimum through the burst pattern, VIN 2.7 to 4.5 V (extracted core) | at least 1.62 | 1.7291 | V | fast_hot vdd=4.5 | 1.7291 | 1.7474 | met on the schematic |
| VOUT maximum through the burst pattern, VIN 2.7 to 4.5 V (extracted core) | at most 1.98 | 1.8361 | V | slow_cold vdd=4.5 | 1.8282 | 1.8361 | met on the schematic |
| Static VOUT at 100 uA load, VIN 2.7 to 4.5 V, untrimmed (extracted core) | at least 1.74, at most 1.86 | 1.8336 | V | slow_cold vdd=4.5 | 1.8244 | 1.8336 | met on the schematic |
| Static VOUT at 100 uA load, VIN 2.7 and 4.5 V, fixed-seed mismatch at typical (extracted core) | at least 1.74, at most 1.86 | 1.8306 | V | tt vdd=4.5 sample 3 | 1.8225 | 1.8306 | met on the schematic |
| Loop stability: VOUT limit-cycle ripple at 100 uA load, peak to peak | at most 0.02 | 0.0088083 | V | tt vdd=3.6 | 0.0044187 | 0.0088083 | met on the schematic |
| Quiescent current, excluding the reference and clock | at most 350 | 334.34 | uA | tt vdd=3.6 | 334.34 | 334.34 | met on the schematic |
| VOUT with 10 mA DC load at VIN 2.7 V | at least 1.62 | 1.6989 | V | slow_cold | 1.6989 | 1.6989 | met on the schematic |
| Time from the start of a 0 to 3.6 V, 10 us VIN ramp until VOUT enters 1.62 to 1.98 V and stays | at most 80 | 25.203 | us | slow_cold vdd=3.6 | 15.93 | 25.203 | met on the schematic |
| Least margin of any device to its voltage rating, VIN ramped to 4.5 V | at least 0 | -0.28367 | V | slow_cold vdd=4.5 | -0.28367 | -0.077936 | missed on the schematic |
| 1 MHz rejection from VIN to VOUT, 100 mV amplitude (200 mV peak to peak) on 3.6 V, 5 mA load, in transient | at least 26 | 29.642 | dB | tt vdd=3.6 | 29.642 | 30.577 | met on the schematic |
| Behavioural model against the transistors: minimum VOUT on the burst pattern | at most 0.025 | 0.013598 | V | slow_cold | 0.0014356 | 0.013598 | met on the schematic |
| DC droop from 100 uA to 10 mA load | at most 0.1 | 0.15207 | V | fast_hot | 0.13423 | 0.15207 | missed on the schematic (stretch) |
| Limit-cycle ripple at 100 uA load, peak to peak | at most 0.01 | 0.0088083 | V | tt vdd=3.6 | 0.0044187 | 0.0088083 | met on the schematic (stretch) |
| Time from the start of a 0 to 2.7 V, 10 us VIN ramp until VOUT enters 1.62 to 1.98 V and stays | at most 80 | 77.574 | us | slow_cold vdd=2.7 | 36.535 | 77.574 | met on the schematic |
| Time from the start of a 0 to 3.6 V, 100 us VIN ramp until VOUT enters 1.62 to 1.98 V and stays, 80 us after the ramp's end | at most 180 | 90.944 | us | fast_hot vdd=3.6 | 81.477 | 90.944 | met on the schematic |
| Least margin of any device to its voltage rating, VIN ramped to 2.7 V | at least 0 | -0.26611 | V | slow_cold vdd=2.7 | -0.26611 | -0.080045 | missed on the schematic |
| Least margin of any device to its voltage rating, VIN ramped to 3.6 V | at least 0 | -0.42146 | V | tt vdd=3.6 | -0.42146 | -0.072831 | missed on the schematic |
| VOUT minimum through VIN steps between 2.7 and 4.5 V in 1 us, both ways | at least 1.62 | 1.7921 | V | fast_hot vdd=4.5 | 1.7921 | 1.8033 | met on the schematic |
| VOUT maximum through VIN steps between 2.7 and 4.5 V in 1 us, both ways | at most 1.98 | 1.8624 | V | fast_hot vdd=2.7 | 1.8473 | 1.8624 | met on the schematic |
| Least margin of any device to its voltage rating through the VIN steps | at least 0 | -0.35384 | V | slow_cold vdd=2.7 | -0.35384 | -0.34561 | missed on the schematic |
| VOUT minimum through a 10 mA load applied and released in 1 ns | at least 1.62 | 1.6576 | V | fast_hot vdd=4.5 | 1.6576 | 1.6938 | met on the schematic |
| VOUT maximum through a 10 mA load applied and released in 1 ns | at most 1.98 | 1.84 | V | fast_hot vdd=2.7 | 1.8362 | 1.84 | met on the schematic |
| Least margin of any device to its voltage rating through the load step | at least 0 | -0.063482 | V | fast_hot vdd=2.7 | -0.063482 | -0.0023421 | missed on the schematic |

The last ten rows are the project's own: start-up from the lowest supply and from a 100 us ramp, the device rating at 2.7 and 3.6 V, and VIN and load steps. Five binding rows are open and listed in `signoff/pending`, all of them device ratings. They miss by 2.3 mV to 0.42 V, and margins are read to the simulator's resolution. Since this run margin_v holds the thin PMOS to the kit's 0.1 V of forward bias rather than 0.3 V, which brings the comparator's output PMOS into the worst devices of the start-up rows (to -0.28 V at slow_cold, 4.5 V). In start-up the pump's top plate rises above its well while vclamp sits above VG, by 0.42 V once at tt, 3.6 V. In the VIN step the startup's RC drive nodes are left above a falling VIN, and in the load step the top plate sits up to 63 mV above its well at VIN 2.7 V. The DC droop stretch row is not met (134 to 152 mV), and the datasheet says why. startup_low still meets its row, but at 77.6 us at slow_cold it is far from the 60 us aim.

The merged extraction now counts each net's junction area once (7,100, 6,400, 5,100 and 700 um² on VIN, VOUT, vss and VL, equal to the drawn diffusion, which `make extract` checks), where it had counted VIN, VOUT and vss about twice. Against the run of 8d445cb the burst minimum moved by -0.5 to +3.3 mV over the corners, and VOUT with 10 mA DC at slow_cold fell from 1.7175 to 1.6989 V.

The behavioural model matches the transistors' burst minimum within 2.2, 13.6 and 1.4 mV at tt, slow_cold and fast_hot, against 25 mV. The planted divider fault (tapped one segment off) was caught by static_vout in the same run. The second circuit fault, the pump capacitor drawn four times too large, was first aimed at limit_cycle and was not caught, because at slow_cold, 2.7 V the faulted loop never settles and gives no figure (Design failures, Behavioural model). It is now aimed at the quiescent current row, which it moved from 334.3 to 352.8 uA in the run of 367dbb1. In a run of the model bench on a copy with that fault the model's up step moved from 2.0 to 6.1 mV at tt. At slow_cold the model's loop run settled VL 15 mV below the whole circuit's static run in the run of 8d445cb (1.815 against 1.831 V), which was most of the model's 10 mV there. The cause is not traced yet. With the corrected merge the transistors' burst minimum at slow_cold rose by 3.3 mV (1.7441 to 1.7474 V) while the model's stayed near 1.734 V, so the error there is now 13.6 mV.

The core's own configuration, `signoff run signoff/follower_core.toml`, passed in the run of 367dbb1: zero DRC errors in KLayout and Magic, an LVS match, core_rejection 33.28 to 34.56 dB against at least 26 dB, a VIN-to-VG capacitance of 9.20 to 9.81 pF against a goal of 10.1 pF, and its layout fault caught by LVS.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure of the run with min, typ and max over the corners and its source, the typical curves, the behavioural model and the activity profile.

The error budget (`make budget`, run on 2026-12-22 from the block benches at tt, slow_cold and fast_hot and from `make mismatch`) takes the comparator and replica mismatch terms from 30 fixed-seed samples at typical. The comparator's input offset had a mean of -0.30 mV and a sigma of 1.86 mV, and the replica against the main follower a mean of -0.27 mV and a sigma of 0.16 mV. Control accuracy then comes to 15.6 to 16.3 mV, and the worst stack with the held-gate burst droop is 1.7067 V at fast_hot, 87 mV above the window. The budget now also stacks control accuracy on the held-gate load step. Run on 2026-12-23 with the kit's mismatch coefficients in place of the samples, that stack is thinnest at fast_hot, 1.6358 V, 15.8 mV above the window.

![The follower core: CG on the left, the MN finger rows with MR at their centre on the right](doc/follower_core_layout.png)

The layout plot is made by `layout/plot_layout.py` from the GDS that `make layout` writes. The core is 663 by 222 um. The crossings of process against temperature and of passives against transistors are run by `make crossings`, outside CI, and their figures are in [doc/crossings.rst](doc/crossings.rst).

![VOUT and VG through the burst at the typical corner](doc/burst_tt.png)

The plot is from `make burst` (the burst bench at tt, 3.6 V) of 2026-12-23, with one pulse enlarged. The gate preset is released at 1 us, and the loop then toggles VG in steps of about 2 mV. The burst starts at 6 us. VG falls through the burst faster than the loop's up steps restore it, so the burst minimum (1.7365 V) comes near its end, and the loop brings VG back up during the microsecond of recovery.

## Running it

signoff is a tool the project needs: it is installed on the project's machines and is not part of this repository. It runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job runs the burst bench at the typical corner and leaves a plot of VOUT through the burst in `build/burst_tt.png`:

```
make burst
```

The tests run pytest on the measurement code and then `signoff run signoff/letdown_rail.toml` whole, and fail on `SIGNOFF FAIL` or `SIGNOFF ERROR`:

```
make test
```

`make layout` draws the follower core into build/gds/follower_core.gds and `make extract` builds the merged extraction that every row simulates; `make test` runs both first. `make blocks` runs the block benches under `benches/blocks/` at tt, slow_cold and fast_hot, `make mismatch` runs the comparator offset and replica benches over 30 fixed seeds at typical and prints the mean and sigma of each, and `make budget` prints the error budget from both. `make crossings` runs the whole-circuit row benches at the corner crossings and `make block-crossings` the block benches there (both outside CI). `make profile` runs the model bench at the three corners and records the activity profile of `tests/cases/activity_profile.toml` with the behavioural model (outside CI). The datasheet's table is written by `python3 -m letdown.datasheet` from a run's spec folder and the noise block bench, and its curves by `python3 -m letdown.plot` and `python3 -m letdown.profile`, each with its usage in its docstring. After a change to the cells, `python3 -m letdown.nets` rewrites the list of nets that the start-up and event benches save, and `python3 -m letdown.bench_saves benches/blocks/pump.sp benches/blocks/pump_low.sp benches/blocks/pump_startup.sp` the saved nets and well-current loop of the pump's block benches.

## Run times in CI

The clean-clone CI run of commit 367dbb1 on 2026-12-23 passed in 32.0 minutes (1,917 s) on 8 cores here, with eight simulations at once: 1,373 s of spec check, 484 s for the two planted circuit faults, and the rest for the tests, the layout, its extraction and the core's configuration. The same circuit took 87 minutes in the project's own CI run of 86bc83b, on a slower host.

The time points are the accepted transient time points that each run prints (`rusage tranpoints`), summed per bench from the run folders under build/signoff/letdown_rail/spec and build/signoff/letdown_rail/faults. The model bench's figure adds its loop run and its whole-circuit burst. Seconds per run are taken from the time each run's deck was written to the last write of its log.

| Bench | Runs | Seconds per run | Time points per run | Time points in all |
|---|---|---|---|---|
| startup | 9 | 193 to 641 | 58,949 to 197,250 | 839,752 |
| startup_ramp | 3 | 394 to 468 | 130,711 to 152,407 | 423,798 |
| static | 29 | 72 to 100 | 23,479 to 27,829 | 752,970 |
| burst | 7 | 88 to 99 | 22,865 to 26,239 | 171,869 |
| dc_load | 3 | 98 to 127 | 30,596 to 34,870 | 98,264 |
| rejection | 3 | 122 to 151 | 37,857 to 44,357 | 123,113 |
| vin_step | 6 | 129 to 177 | 42,246 to 49,434 | 275,153 |
| load_step | 6 | 139 to 165 | 42,246 to 50,084 | 276,730 |
| model | 3 | 143 to 160 | 46,622 to 52,401 | 148,678 |
| all spec runs | 69 | | | 3,110,327 |
| divider fault, static | 9 | 147 to 200 | 47,443 to 55,564 | 459,546 |
| pump fault, static | 1 | 73 | 25,083 | 25,083 |
| all runs | 79 | | | 3,594,956 |

The start-up runs now stop 20 us after VOUT first enters its window, which took them from 2.1 to 0.84 million points. The whole still takes 3.6 million points, against the architecture's budget of 2.0 million with the faults (aim 1.5 million): the present circuit takes about 500 points a clock period in the static bench. The count comes down with the rebuilt pump, clamp and startup and a leaner clock_gen, which are the work in progress. signoff/letdown_rail.toml keeps patience = 2 until every run fits signoff's own time-outs on any host.
