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
| follower_core | MN (25,000/1 um, 1,250 fingers), replica MR (2,780/1 um), CG of about 400 pF (thick-oxide MOS with MIM over it) |
| output_cap | about 195 pF on VOUT, thick-oxide MOS with MIM over it |
| bias | poly resistor from VL into a thick NMOS diode (nbias); sinks of about 250 uA on VOUT and 20 uA on VL |
| divider | 38 equal res_high_po segments at about 10 uA, tapped 25 up (VL = 1.824 V); 47 pF of thin-oxide VL decoupling |
| comparator | 1 pF on each input, StrongARM with an 8/1 um pair, NOR hold latch, copy latch transparent while phi2 is low |
| clock_gen | thick-oxide clock input, non-overlapping phi1/phi2 with about 5 ns dead time, strobe about 60 ns into phi2 |
| clamp | PMOS-diode divider of VG (13 nA), up and down level buffers at 2/3 and 1/3 of VG, level-shifted select |
| pump | Cp of 0.8 pF MIM, top-plate PMOS switches with wells on VG and a capacitive level shifter, VL-to-VIN level shifters, sequenced bottom plate |
| startup | VIN-biased 60 uA source into VG through a switch whose well and gate follow max(VIN, VG); releases on VL near 1.44 V or VG within 0.3 V of VIN |

## Results

RESULTS_TABLE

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

BENCH_TIMES
