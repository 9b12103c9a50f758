# gyrstrip

gyrstrip is one DC-coupled readout channel for silicon microstrip sensors, in IHP SG13G2 with 1.2 V sg13_lv devices. A folded-cascode charge amplifier with a MOS feedback resistor integrates the strip charge, a first-order CR-RC shaper forms a pulse that peaks near 50 ns, and a source follower holds it on a 1 pF capacitor. A slow loop per channel compares the preamplifier output with VCON and sinks up to 5 uA of strip leakage at the input, so the strips need neither coupling capacitors nor bias resistors. A large-signal fast path takes a leakage step within a microsecond and hands the current over to the slow loop. A cascode mirror bank biases everything from one 10 uA reference.

```
                 vdd_pre                          vdd
                    |                              |
 strip --in--+--[gyr_preamp]--pre--pf--[gyr_shaper]--sh--[gyr_buffer]--out
             |   Cf, Rf, start-up  |         ^                        Chold 1 pF
             |                     |         | ish
             +--isink--[gyr_comp]--+ vcon    |
                 C1, MC3, fast path          |
           [gyr_bias] <-- ibias, sha[2:0] ---+--> ipre_n ipre_p icomp ibuf
```

`gyr_core` (preamplifier and compensation) is the drawn core, and both of its cells are drawn. `gyr_channel` holds the five blocks.

## Results

Every figure below is from the schematic (that run predates the layout), simulated with junction areas and estimated wire loads, and was made by the `signoff run signoff/gyrstrip.toml` of one CI run (`bash .ci/run` on a clean clone of commit `ffc941e`, SIGNOFF OPEN, 9 minutes on 8 cores). Each corner column gives the worst value there, or the range over the row's conditions (Cdet 5, 10 and 20 pF, leakage 0 and 5 uA, as the row names them). Stretch rows gate nothing. The two project rows come from the design review. The table predates two later changes of the preamplifier, the sink and load currents of the design failure note "Stretch ENC row missed at tt and ff_hot" and its layout, whose own figures are in the section Layout below.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| enc_10pf | ≤ 1200 e rms | 935 | 796 | 1051 | met |
| enc_10pf_1ua | ≤ 1800 e rms | 1137 | 1022 | 1246 | met |
| enc_10pf_stretch (stretch) | ≤ 900 e rms | 935 | 796 | 1051 | missed (stretch) |
| charge_gain | ≥ 35 and ≤ 70 mV/MIP | 45.7 to 58.2 | 47.2 to 57.3 | 45.1 to 60 | met |
| peaking_time | ≥ 38 and ≤ 65 ns | 43.4 to 59.7 | 43.9 to 60.4 | 43.3 to 59.5 | met |
| linearity | ≤ 2 % | 0.273 | 0.621 | 0.418 | met |
| linearity_4mip (stretch) | ≤ 2 % | 0.196 | 0.677 | 1.45 | met |
| baseline_shift | ≤ 10 mV | 0.0444 to 0.0465 | 0.0467 to 0.0515 | 0.0114 to 0.0125 | met |
| baseline_settle | ≤ 20 us | 4.19 to 4.2 | 3.76 to 3.78 | 4.31 to 4.32 | met |
| startup_settle | ≤ 20 us | 2.44 to 8.31 | 14.4 to 17.1 | 2.14 to 3.42 | met |
| preamp_phase_margin | ≥ 55 deg | 65.5 to 86.6 | 63.8 to 84.8 | 64.1 to 89.8 | met |
| comp_phase_margin | ≥ 60 deg | 80.9 to 90 | 79.5 to 89.5 | 91.1 to 98.6 | met |
| mismatch_yield | ≥ 0.95 | n/a | 1 | n/a | met |
| power | ≤ 1.0 mW | 0.659 | n/a | n/a | met |
| channel_function_tt | ≥ 35 and ≤ 70 mV | 55.8 | n/a | n/a | met |
| channel_function | ≥ 35 and ≤ 70 mV | 55.8 | 55.8 | 56.6 | met |
| startup_settle_low_leakage (project row) | ≤ 20 us | 6.51 | 21.0 | 2.82 | pending |
| shaper_phase_margin (project row) | ≥ 60 deg | 76.6 | 79.8 | 77.0 | met |
| model_agreement | ≤ 3 % | not built | not built | not built | pending |

The mismatch row is the share of 40 fixed-seed samples at ss_cold that hold the gain at 5 and 20 pF and keep `pre` within 60 mV of VCON at 5 uA (all 40 did, with offsets of 1 to 18 mV). Power is read at the channel's own pins (0.66 mW, of which 336 uA flow in `vdd_pre`). At 10 pF and tt the ENC splits by block into 689 e from the input device, 535 e from the rest of the preamplifier, 246 e from the strip resistance, 142 e from the shaper and 137 e from the compensation (added in quadrature; the noise bench prints this split at every corner). The phase margins are the lower of two runs, with the 127 other channels on the shared rail moving with this one and held still.

## Layout

The two cells of the core are drawn by `layout/gyr_preamp.py` and `layout/gyr_comp.py` from the kit's PCells at one channel pitch, 55 um high with `vss` along the bottom and `vdd` along the top, so that 128 channels stack into a column 7.04 mm tall. Every net runs on its own Metal4 track along the cell, and each device reaches its tracks on Metal3. `layout/wiring.py` holds the wiring helpers that both scripts use. `make gds` builds `build/gds/*.gds`, and `make plot` draws the picture below (the compensation above the preamplifier).

| cell | width | height | area |
|---|---|---|---|
| `gyr_preamp` | 858 um | 55 um | 47,190 um2 |
| `gyr_comp` | 580 um | 55 um | 31,900 um2 |

In the preamplifier `in` enters on the left edge, and `pre`, `pf`, `fb`, `vcon` and the two bias pins leave on the right edge. From left to right the cell holds the cascode and sink gate bypass, the `vdd_pre` decoupling, the input device in its own ntap and ptap rings, the fold-sink degeneration with the reference and follower resistors beside it, the sink reference diode next to the sinks and the cascode (with the bias resistors and gate filters above them), the PMOS load with its reference diode under the two 4.2 pF units of the load gate filter, and the feedback network, where the replica XMRR sits beside XMRF under Cf.

In the compensation `isink` leaves on the left edge, towards the input, and `pre`, `vcon` and `icomp` enter on the right edge. The devices stand in one row along the bottom with the poly resistors above them, and the three C1 units (98 by 45 um each) cover the left half of the cell with their bottom plates on `vss`. From left to right the row holds:

1. MC3 beside its replica XMC3R, and the C1 floor follower XMFL beside XMFLR (R3R lies beside R3 above them).
2. The floor enable and limit, the C1 discharge and the bias reference.
3. A PMOS well with the bias diode, the floor devices and the fast pair's tail.
4. The sinks of the followers side by side, then the followers MFR and MF1 between dummies.
5. A PMOS well with the discharge comparator and the fast pair, where MPR sits beside MPA.
6. The rectifier XMX0, then the sink mirror and booster as one group of 1/2 um unit fingers between dummies (MND two units, MNO one, MNL three, MNB two), MNBE, MNBX and a PMOS well with the booster mirror.
7. The slow pair in common centroid (dummy, MC1, MC2, MC2, MC1, dummy) after its self-cascoded tail, then the NMOS mirror and the two PMOS mirrors, each group between dummies.

The followers, the fast pair and the rectifier sit next to each other because the fast path's loop margin is sensitive to the wiring on `t` and `x`, which carry 27.0 and 15.7 fF of wiring (see the design failure note "Fast-path margin lost to wiring"). For the same reason their Metal4 tracks are the lowest ones, which keeps their Metal3 drops short. ROFF is folded into four 120 um segments, and RA and RA2 above it are one array of 38.5 um segments (two for RA and eight for RA2). The lag resistor RL is four 85 um rhigh segments above the fast pair, with its `x` head right above the MNO gate and its `xl` head above the MNL gate, and the 3 pF unit CL lies over the slow pair with its top plate led out to the `xl` track. LVS merges the segments in series. The C1 net keeps the name `c1` in the extracted netlist, where the `fast_loop` bench reaches it as `xcore.xcomp.c1`.

![gyr_preamp and gyr_comp layout](doc/gyr_core_layout.png)

The figures below come from the extracted layouts, except where the table says schematic. The first table was made with only the preamplifier drawn.

| row or check | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| DRC, kit deck (`signoff run signoff/gyr_core.toml --only drc,lvs,pex`) | 0 errors | | | 0 |
| LVS (same run) | match | | | match |
| preamp_open_loop_gain at 100 Hz (`preamp_gain` bench) | 70.8 dB | 69.7 dB | 70.1 dB | ≥ 66 dB |
| peaking_time at 20 pF | 61.5 ns | 59.7 ns | 61.7 ns | ≤ 65 ns |
| charge_gain at 20 pF | 44.5 mV/MIP | 38.8 mV/MIP | 44.4 mV/MIP | 35 to 70 |
| preamp_phase_margin, worst over 5/20 pF and 0/5 uA | 64.7 deg (5 pF only) | 64.1 deg | 63.1 deg | ≥ 55 deg |
| preamplifier loop crossover at 5 pF | 16 to 20 MHz | | | under 50 MHz |
| comp_phase_margin, same conditions | 81.2 deg (5 pF only) | 77.8 deg | 90.8 deg | ≥ 60 deg |
| enc_10pf (stretch 900 e) | 896 e | 784 e | 1005 e | ≤ 1200 e |
| baseline_shift and baseline_settle | | | 0.013 mV, 4.32 us | 10 mV, 20 us |
| startup_settle, no leakage | | 16.5 us | | ≤ 20 us |
| linearity, 4 MIP in brackets | | | 0.39 % (1.33 %) | ≤ 2 % |
| power | 0.644 mW | | | ≤ 1.0 mW |

The crossover was read from the tt loop records with the Tian loop gain of `tools/measure.py`, at the bench's 20 points a decade.

With both cells drawn the extracted core gives the figures below. Margins are the worst over 5 and 20 pF and over the row's leakage (1 and 5 uA for the fast path, 0 and 5 uA for the loop). In the fast-path row, schematic means the compensation from its schematic beside the extracted preamplifier.

| check or row | tt | ss_cold | ff_hot | command |
|---|---|---|---|---|
| DRC, kit deck, both cells | 0 errors | | | `signoff run signoff/gyr_core.toml --only drc,lvs,pex` |
| LVS, both cells | match | | | as above |
| comp_max_sink (≥ 5 uA) | 22.9 uA | | | `signoff sim signoff/gyr_core.toml comp_sink --corner tt` |
| fast_path_phase_margin (≥ 60 deg) | 69.7 to 77.5 deg (schematic 69.2 to 76.8) | 68.2 to 76.8 deg (68.3 to 76.3) | 64.5 to 75.1 deg (64.1 to 74.5) | `signoff sim -j 2 signoff/gyrstrip.toml fast_loop --corner CORNER` |
| preamp_phase_margin (≥ 55 deg) | 65.7 deg | 65.2 deg | 64.7 deg | `signoff sim -j 2 signoff/gyrstrip.toml loop --corner CORNER` |
| comp_phase_margin (≥ 60 deg) | 77.6 deg | 75.0 deg | 81.7 deg | as above |
| peaking_time and charge_gain at 20 pF | 62.7 ns, 45.9 mV/MIP | | | `signoff sim -j 2 signoff/gyrstrip.toml pulse --corner tt --at cdet=20p` |
| baseline_shift, baseline_settle and check ratio at 20 pF | | 0.037 mV, 17.3 us, 0.996 | | `signoff sim -j 2 signoff/gyrstrip.toml baseline --corner ss_cold --at cdet=20p` |

The loop bench holds C1 at its rest level through a test fixture, because Newton alone finds no operating point on the extracted core with leakage (see the design failure note "Loop bench without an operating point at 5 uA").

## Commands

Simulate the whole channel at tt (sensor, supply network with 127 copied channels, bias bank, 1 MIP on 5 uA at 10 pF, 30 us after power-up) and print its figures:

    make sim

Run the tests exactly as CI does (pytest on the measurement code, then `signoff run` on every configuration in `signoff/`, then the pending list):

    make test

`bash .ci/run` installs what these need first (apt and pip packages). One bench at one corner, while designing: `make bench BENCH=loop CORNER=ss_cold`.

Run the shortest bench of every block at the crossings of the corner ranges (ss hot, ff cold, sf and fs, passives against transistors), three runs at a time, and rewrite the tables of `doc/crossings.rst`. CI never runs these:

    make crossings

## Tools

The project needs `signoff` (the sign-off command installed on the design machines), ngspice with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and pytest. `signoff` judges every row of the specification at the three corners from the benches in `benches/`, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

## Layout of the repository

| folder | holds |
|---|---|
| `cells/` | one SPICE subcircuit per block, `gyr_core.spice` and `gyr_channel.spice` |
| `benches/` | plain ngspice decks, one per bench, the test board includes (`testbench.inc`, `supply.inc`, `sensor.inc`, `stimulus.inc`) and the crossing configuration (`crossings/`) |
| `benches/blocks/` | the designers' own block benches, which gate nothing |
| `tools/` | the measurement code that turns each deck's records into figures |
| `tests/` | pytest tests of that code, and the planted faults |
| `layout/` | the KLayout scripts that draw the core's cells, their wiring helpers and the layout picture |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | the design review table (`design_review.rst`), the design failure notes and the departures from the architecture and the crossing runs (`crossings.rst`) |
