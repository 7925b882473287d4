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
| clamp | PMOS-diode divider of VG (13 nA), up and down level buffers at 2/3 and 1/3 of VG, level-shifted and delayed select |
| pump | Cp of 0.8 pF MIM, top-plate PMOS switches gated from VIN with their wells on a node kicked above VG for the lift, VL-to-VIN phase level shifter with keepers, sequenced bottom plate |
| startup | VIN-biased source of about 60 uA into VG, run by levels alone: while VL is below about 1.6 V (re-armed below about 1.0 V), VG is more than 0.13 V below VIN and VIN is above about 2 V; its blocking switch's well follows the source node or VG |

## Results

Every figure below is from the transistor schematic with estimated wire loads (no layout is drawn yet), from `signoff run signoff/letdown_rail.toml` as `.ci/run` ran it on a clean clone on 2026-12-21 (its build/signoff/letdown_rail/spec/table.md). Rows marked (extracted core) will be judged on the extracted core once it is drawn.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT minimum through the burst pattern, typical corner alone | at least 1.62 | 1.7302 | V | tt | 1.7302 | 1.7302 | met on the schematic |
| VOUT maximum through the burst pattern, typical corner alone | at most 1.98 | 1.8286 | V | tt | 1.8286 | 1.8286 | met on the schematic |
| VOUT minimum through the burst pattern, VIN 2.7 to 4.5 V (extracted core) | at least 1.62 | 1.7181 | V | fast_hot vdd=2.7 | 1.7181 | 1.7414 | met on the schematic |
| VOUT maximum through the burst pattern, VIN 2.7 to 4.5 V (extracted core) | at most 1.98 | 1.8343 | V | fast_hot vdd=2.7 | 1.8267 | 1.8343 | met on the schematic |
| Static VOUT at 100 uA load, VIN 2.7 to 4.5 V, untrimmed (extracted core) | at least 1.74, at most 1.86 | 1.8226 | V | tt vdd=3.6 | 1.8152 | 1.8226 | met on the schematic |
| Static VOUT at 100 uA load, VIN 2.7 and 4.5 V, fixed-seed mismatch at typical (extracted core) | at least 1.74, at most 1.86 | 1.8301 | V | tt vdd=4.5 sample 8 | 1.8176 | 1.8301 | met on the schematic |
| Loop stability: VOUT limit-cycle ripple at 100 uA load, peak to peak | at most 0.02 | 0.0098117 | V | slow_cold vdd=3.6 | 0.0056121 | 0.0098117 | met on the schematic |
| Quiescent current, excluding the reference and clock | at most 350 | 309.33 | uA | tt vdd=3.6 | 309.33 | 309.33 | met on the schematic |
| VOUT with 10 mA DC load at VIN 2.7 V | at least 1.62 | 1.7048 | V | slow_cold | 1.7048 | 1.7048 | met on the schematic |
| Time from the start of a 0 to 3.6 V, 10 us VIN ramp until VOUT enters 1.62 to 1.98 V and stays | at most 80 | 23.814 | us | slow_cold vdd=3.6 | 19.751 | 23.814 | met on the schematic |
| Least margin of any device to its voltage rating, VIN ramped to 4.5 V | at least 0 | -1.263 | V | slow_cold vdd=4.5 | -1.263 | -1.1546 | missed on the schematic |
| 1 MHz rejection from VIN to VOUT, 100 mV on 3.6 V, 5 mA load, in transient | at least 26 | 30.042 | dB | tt vdd=3.6 | 30.042 | 34.051 | met on the schematic |
| Behavioural model against the transistors: minimum VOUT on the burst pattern | at most 0.025 |  | V |  |  |  | not measured |
| DC droop from 100 uA to 10 mA load | at most 0.1 | 0.16047 | V | fast_hot | 0.11543 | 0.16047 | missed on the schematic (stretch) |
| Limit-cycle ripple at 100 uA load, peak to peak | at most 0.01 | 0.0098117 | V | slow_cold vdd=3.6 | 0.0056121 | 0.0098117 | met on the schematic (stretch) |
| Time from the start of a 0 to 2.7 V, 10 us VIN ramp until VOUT enters 1.62 to 1.98 V and stays | at most 80 | 71.933 | us | slow_cold vdd=2.7 | 38.739 | 71.933 | met on the schematic |

The last row is the project's own (start-up from the lowest supply). Two binding rows are open and listed in `signoff/pending`: the device rating margin, because junctions in the pump, clamp and startup forward-bias during switching and start-up, and the model's agreement, because the behavioural model is not built yet. The DC droop stretch row is not met (115 to 160 mV).

![VOUT and VG through the burst at the typical corner](doc/burst_tt.png)

The plot is from `make burst` (the burst bench at tt, 3.6 V) of 2026-12-21. The gate preset is released at 1 us, and the loop then toggles VG in steps of about 2 mV. The burst starts at 6 us. VG sags about 10 mV through Cgs as it starts, the loop pumps it back up during the burst, and it ends a few mV high and returns in the microsecond of recovery.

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

`make blocks` runs the block benches under `benches/blocks/` at tt, slow_cold and fast_hot, `make budget` prints the error budget from them, and `make crossings` runs them at the corner crossings (outside CI). After a change to the cells, `python3 -m letdown.nets` rewrites the list of nets that the startup bench saves.

## Run times in CI

The same clean-clone CI run took 21.5 minutes on 8 cores, with eight simulations at once: 19 minutes of spec check and under 3 minutes for the planted divider fault, which reruns static_vout at every corner.

| Bench | Runs | Seconds per run |
|---|---|---|
| static | 29, and 9 more for the planted fault | 68 to 92 |
| burst | 7 | 35 to 41 |
| dc_load | 3 | 49 to 54 |
| startup | 9 | 358 to 473 |
| rejection | 3 | 59 to 65 |
