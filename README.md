# gyrstrip

gyrstrip is one DC-coupled readout channel for silicon microstrip sensors, in IHP SG13G2 with 1.2 V sg13_lv devices. A folded-cascode charge amplifier with a MOS feedback resistor integrates the strip charge, a first-order CR-RC shaper forms a pulse that peaks near 50 ns, and a source follower holds it on a 1 pF capacitor. A slow loop per channel compares the preamplifier output with VCON and sinks up to 5 uA of strip leakage at the input, so the strips need neither coupling capacitors nor bias resistors. A large-signal fast path takes a leakage step and hands the current over to the slow loop. Until the output baseline has settled after such a step (`baseline_settle` below), the output carries false pulses and no reading is valid. A cascode mirror bank biases everything from one 10 uA reference.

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

`gyr_core` (preamplifier and compensation) is the drawn core. `gyr_channel` holds the five blocks.

## Results

The table is written by `python3 tools/results_table.py build/signoff/gyrstrip README.md` from the report of the `signoff run signoff/gyrstrip.toml` named below. Every row simulates the channel with both cells of the core, `gyr_preamp` and `gyr_comp`, extracted from their layouts by Magic (capacitance only), and the shaper, buffer and bias bank from their schematics with junction areas and estimated wire loads. The netlist column gives signoff's own name for the netlist of each row, which is "schematic" here because three blocks have no layout, and the run's notes list them. Each corner column gives the worst value there, or the range over the row's conditions (Cdet 5, 10 and 20 pF, leakage 0, 0.1, 1 and 5 uA, ramps of 1, 10 and 100 us, as the row names them). Stretch rows gate nothing. Three rows judge the behavioural model: `model_agreement` compares its 1 MIP peak with the transistor channel's, `loop_separation` holds the fitted compensation (C1/(Gm1 gm3 Rf) over Rf Cf at 5 uA), and `model_noise_agreement` its ENC against the transistors'. The rows from `leakage_fall_settle` on are the project's own: `leakage_fall_settle` holds a leakage falling from 5 uA to 0 to the 20 us of the baseline rows, the three `supply_rejection` rows hold a 1 mV step on each board path to 0.1 MIP, the two `large_hit` rows hold the false pulse and the recovery after a 100 MIP hit, and `undershoot` and `pileup_300ns` hold the pulse's undershoot and a hit 300 ns after another. Their failures are the open items of `signoff/pending`.

The run is the `bash .ci/run` of commit `19b5d6f` on a clean clone with an empty HOME (8 cores, 33 minutes). 108 pytest tests passed, `signoff/gyr_core.toml` gave SIGNOFF PASS and `signoff/gyrstrip.toml` SIGNOFF OPEN. Every row of the specification passed at every corner. What stands open is the six items of `signoff/pending`: five rows of the project's own (`supply_rejection_vdd_pre`, `supply_rejection_vdd`, `large_hit_recovery`, `undershoot` and `pileup_300ns`, each with status fail below) and one planted fault that the pulse rows no longer catch (a Cfs at half its width, a listed miss).

<!-- results begin -->
| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| enc_10pf | ≤ 1200 e rms | 880 | 791 | 997 | schematic | pass |
| enc_10pf_1ua | ≤ 1800 e rms | 1136 | 1071 | 1222 | schematic | pass |
| enc_10pf_stretch (stretch) | ≤ 900 e rms | 880 | 791 | 997 | schematic | stretch, gates nothing |
| charge_gain | ≥ 35 and ≤ 70 mV/MIP | 47.7 to 53.8 | 41.4 to 48.9 | 43.5 to 50.9 | schematic | pass |
| peaking_time | ≥ 38 and ≤ 65 ns | 45.7 to 58 | 45.2 to 55 | 44.5 to 57.1 | schematic | pass |
| linearity | ≤ 2 % | 0.269 | 0.273 | 0.446 | schematic | pass |
| linearity_4mip (stretch) | ≤ 2 % | 0.61 | 0.513 | 1.09 | schematic | stretch, gates nothing |
| baseline_shift | ≤ 10 mV | 0.0791 to 0.164 | 0.0958 to 2.92 | 0.0239 to 0.0241 | schematic | pass |
| baseline_settle | ≤ 20 us | 6.15 to 8.39 | 11 to 17.3 | 2.65 to 3.84 | schematic | pass |
| startup_settle | ≤ 20 us | 4.11 to 4.61 | 6.94 to 10.4 | 0.242 to 1.67 | schematic | pass |
| startup_settle_ramps | ≤ 20 us | 0 to 7.29 | 0 to 13.7 | 0 to 4.14 | schematic | pass |
| startup_settle_low_leakage | ≤ 20 us | 4 | 6.53 | 2.93 | schematic | pass |
| preamp_phase_margin | ≥ 55 deg | 73.5 to 91.3 | 72 to 98.6 | 74.5 to 93.5 | schematic | pass |
| comp_phase_margin | ≥ 60 deg | 77.5 to 89.7 | 74.9 to 89.2 | 78.2 to 97.7 | schematic | pass |
| fast_path_phase_margin | ≥ 60 deg | 75.1 to 79.5 | 67.9 to 79.9 | 70.4 to 76.3 | schematic | pass |
| shaper_phase_margin | ≥ 60 deg | 75.8 | 82.8 | 70.5 | schematic | pass |
| mismatch_yield | ≥ 0.95 | n/a | n/a | n/a | schematic | pass |
| power | ≤ 1 mW | 0.64 | n/a | n/a | schematic | pass |
| channel_function_tt | ≥ 35 and ≤ 70 mV | 51.4 | n/a | n/a | schematic | pass |
| channel_function | ≥ 35 and ≤ 70 mV | 51.4 | 42.4 | 49.9 | schematic | pass |
| model_agreement | ≤ 3 % | 0.721 | 0.676 | 0.262 | schematic | pass |
| leakage_fall_settle | ≤ 20 us | 10.6 to 13.5 | 10.8 to 13.2 | 5.91 to 7.48 | schematic | pass |
| loop_separation | ≥ 4 times | 7.86 | 5.37 | 9.06 | schematic | pass |
| model_noise_agreement | ≤ 10 % | 1.78 | 3.24 | 3.38 | schematic | pass |
| supply_rejection_vdd_pre | ≤ 0.1 MIP/mV | 0.147 | 0.238 | 0.131 | schematic | fail |
| supply_rejection_vdd | ≤ 0.1 MIP/mV | 0.125 | 0.164 | 0.119 | schematic | fail |
| supply_rejection_vss | ≤ 0.1 MIP/mV | 0.0749 | 0.087 | 0.0807 | schematic | pass |
| large_hit_false_pulse | ≤ 0.2 MIP | 0.0462 | 0.0754 | 0.0796 | schematic | pass |
| large_hit_recovery | ≤ 3 us | 3 | 5 | 2.5 | schematic | fail |
| undershoot | ≤ 2 % | 13.9 to 14.1 | 9.19 to 9.96 | 20.2 to 20.3 | schematic | fail |
| pileup_300ns | ≤ 3 % | 7.71 to 7.94 | 8.22 to 8.53 | 8.08 to 8.5 | schematic | fail |
<!-- results end -->

The mismatch row is the share of 40 fixed-seed samples at ss_cold that hold the gain at 5 and 20 pF and keep `pre` within 60 mV of VCON at 5 uA, which the bench reaches by a leakage step from no leakage. All 40 samples passed, with offsets of 0.21 to 16.4 mV and gains of 40.9 to 49.5 mV/MIP. Power is read at the channel's own pins. The phase margins are the lower of two runs, with the 127 other channels on the shared rail moving with this one and held still. The open rows are listed with their reasons in `signoff/pending`, and `doc/design_review.rst` gives the review findings with the runs that cover them.

The drawn core has its own configuration, `signoff/gyr_core.toml`, with DRC, LVS, extraction, one row on each cell alone and the planted layout fault. Its figures below come from the same CI run (commit `19b5d6f`, SIGNOFF PASS) and from the extracted layouts:

| check or row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| DRC, kit deck | 0 errors on both cells | | | 0 |
| LVS | match (39 devices and 10 ports in `gyr_preamp`, 60 devices and 6 ports in `gyr_comp`) | | | match |
| extracted wiring | 3270 fF in `gyr_preamp`, 1346 fF in `gyr_comp` | | | |
| preamp_open_loop_gain, 100 Hz (extracted) | 68.2 dB | 67.8 dB | 67.3 dB | ≥ 66 dB |
| comp_max_sink (extracted) | 22.9 uA | 17.4 uA | 27.5 uA | ≥ 5 uA |
| planted layout fault (replica source on `fb`) | caught by LVS | | | caught |

## Release

`signoff run --release` holds every configuration to the release bars, where nothing may stand open. It was run on the clone of the CI run named above:

| configuration | `signoff run --release` | what stands open |
|---|---|---|
| `signoff/gyr_core.toml` | SIGNOFF PASS (DRC, LVS, extraction, both cell rows, the layout fault) | nothing |
| `signoff/gyrstrip.toml` | SIGNOFF FAIL (24 of 29 spec items at every corner, 2 of 3 planted faults caught) | the five rows of the project's own and the Cfs fault of `signoff/pending` |

Every row of the specification passes at every corner of the release run, and the pulse rows also hold at the nine crossings and over the pulse grid of `doc/crossings.rst` (`make crossings` and `make pulse-grid` at commit `ee26ac1`). The release bars fail on the items of `signoff/pending`, so no release is cut yet. The stretch row `enc_10pf_stretch` is missed at ff_hot (997 e against 900 e) and gates nothing.

## Layout

The two cells of the core are drawn by `layout/gyr_preamp.py` and `layout/gyr_comp.py` from the kit's PCells at one channel pitch, 55 um high with `vss` along the bottom and `vdd` along the top, so that 128 channels stack into a column 7.04 mm tall, close to the 55 um pitch of the APV25. Every net runs on its own Metal4 track along the cell, and each device reaches its tracks on Metal3. `layout/wiring.py` holds the wiring helpers that both scripts use. `make gds` builds `build/gds/*.gds` (never committed), and `make plot` draws the picture below (the compensation above the preamplifier).

| cell | width | height | area |
|---|---|---|---|
| `gyr_preamp` | 908 um | 55 um | 49,940 um2 |
| `gyr_comp` | 595 um | 55 um | 32,725 um2 |
| core (both cells side by side) | 1503 um | 55 um | 82,665 um2 |

In the preamplifier `in` enters on the left edge, and `pre`, `pf`, `fb`, `vcon` and the two bias pins leave on the right edge. From left to right the cell holds the cascode and sink gate bypass, the `vdd_pre` decoupling, the input device in its own ntap and ptap rings, the fold-sink degeneration with the reference and follower resistors beside it, the sink reference diode next to the sinks and the cascode (with the bias resistors and gate filters above them), the PMOS load with its reference diode under the two 4.2 pF units of the load gate filter, and the feedback network, where the replica XMRR sits beside XMRF under Cf. The start-up switches of the gate filters and their timer device share a vdd well above the replica, and the timer's two inverters close the cell at the right end above the 0.34 pF timer capacitor XCST, beside XRSL and the 1 pF XCRL that slow the release edge of the filter start. Substrate ties run along the `vss` rail, between the second and third bypass rows, above the bypass rows and over the sinks and the cascode, so that every part of the N+ active outside NWell lies within 20 um of a tie (the kit's rule LU.b).

In the compensation `isink` leaves on the left edge, towards the input, and `pre`, `vcon` and `icomp` enter on the right edge. The devices stand in one row along the bottom with the poly resistors above them, and the three C1 units (98 by 45 um each) cover the left half of the cell with their bottom plates on `vss`. From left to right the row holds:

1. MC3 beside its replica XMC3R, and the C1 floor follower XMFL beside XMFLR (R3R lies beside R3 above them).
2. The floor enable and limit, the C1 discharge and the bias reference.
3. A PMOS well with the bias diode, the floor devices and the fast pair's tail.
4. The sinks of the followers side by side, then the followers MFR and MF1 between dummies.
5. A PMOS well with the discharge comparator and the fast pair, where MPR sits beside MPA.
6. The rectifier, the direct and lagged sink mirror and the booster as one group of unit fingers, then the booster cascode, the dummy on C1 and MNBL.
7. The slow pair in common centroid (dummy, MC1, MC2, MC2, MC1, dummy) after its self-cascoded tail, then the NMOS mirror and the two PMOS mirrors, each group between dummies.

The followers, the fast pair and the rectifier sit next to each other because the fast path's loop margin is sensitive to the wiring on `t` and `x` (design failure note "Fast-path margin lost to wiring"). For the same reason their Metal4 tracks are the lowest ones, apart from the booster's lag node `xb` and stack node `bl` below them. The 1 MOhm lag XRB lies below the tracks right of ROFF, and its 1 pF XCB right of CL. Long poly resistors are folded into series segments, which LVS merges. The C1 net keeps the name `c1` in the extracted netlist, where the `fast_loop` bench reaches it as `xcore.xcomp.c1`.

![gyr_preamp and gyr_comp layout](doc/gyr_core_layout.png)

## Views

| view | where | how it is made |
|---|---|---|
| SPICE netlists | `cells/*.spice`, one subcircuit per block | written by hand |
| layout of the core | `layout/gyr_preamp.py`, `layout/gyr_comp.py` | `make gds` writes `build/gds/*.gds` (never committed) |
| extracted netlists | `build/signoff/gyr_core/cells/*/` and `build/signoff/gyrstrip/netlists/` | written by `signoff run` (Magic, capacitance only), which simulates them |
| Verilog-A model | `model/gyrstrip.va`, fitted by `model/fit.py` | `make model` compiles it with OpenVAF into `build/model/gyrstrip.osdi`; the `model` bench writes the fitted card `model_card.spice` in its run folder |
| datasheet | `doc/datasheet.rst` with its curves in `doc/*.png` | `make datasheet-plots RUN=... RUN_NAME=...` draws the curves and `python3 tools/results_table.py RUN doc/datasheet.rst` its table, from one `signoff run` |

The channel has no logic. The shaper code `sha[2:0]` is a static pin that drives switches in the bias bank directly, so no logic bench, reset test or digital flow applies.

The model describes the channel from `in` to `out` with its noise, and `doc/model.rst` gives its equations and the fit. Its records too long for CI run with `make records` and are written to `doc/records.rst`.

## Commands

Simulate the whole channel at tt (sensor, supply network with 127 copied channels, bias bank, 1 MIP on 5 uA at 10 pF, 30 us after power-up) and print its figures:

    make sim

Build the drawn cells (`build/gds/gyr_preamp.gds` and `build/gds/gyr_comp.gds`) and the layout picture:

    make gds
    make plot

Compile the behavioural model (`build/model/gyrstrip.osdi`), or fit it at one corner and compare it with the transistors (the fitted card is left in the run folder as `model_card.spice`):

    make model
    make bench BENCH=model CORNER=tt

Run the tests exactly as CI does (pytest on the measurement code, the GDS and the model, then `signoff run` on every configuration in `signoff/`, then the pending list):

    make test

`bash .ci/run` installs what these need first (apt and pip packages). One bench at one corner, while designing: `make bench BENCH=loop CORNER=ss_cold`.

Run the shortest bench of every block at the crossings of the corner ranges (ss hot, ff cold, sf and fs, passives against transistors), three runs at a time, and rewrite the tables of `doc/crossings.rst`. CI never runs these:

    make crossings

Run the pulse bench on the grid of 1.08 and 1.32 V with -20 and 70 C for tt, ss and ff transistors (each with its own passives, and ss and ff with the passives set against them), with a lone hit beside a hit on every channel, three runs at a time, and rewrite the grid table of `doc/crossings.rst`. CI never runs it:

    make pulse-grid

Fit the behavioural model at tt, ss_cold and ff_hot, run the records that are too long for CI on it (a slow leakage ramp, pile-up from random hits, linearity up to 6 MIP and ENC against Cdet), and rewrite `doc/records.rst` with its figures. The fits take about 10 minutes, two at a time, and the records about 2 minutes. A failed fit or record is written down and makes the target fail:

    make records

Draw the datasheet's curves from one `signoff run` and write its table:

    make datasheet-plots RUN=build/signoff/gyrstrip RUN_NAME="CI run of commit ..."
    python3 tools/results_table.py build/signoff/gyrstrip doc/datasheet.rst

## Tools

The project needs `signoff` (the sign-off command installed on the design machines), ngspice with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with its Python module in `$PYTHON_EXE` (the layout scripts load the kit's PCells), Magic and Netgen (signoff extracts and compares the drawn cells with them), OpenVAF (`make model` compiles the Verilog-A model with it), Python 3 with pytest, numpy and matplotlib. `signoff` judges every row of the specification at the three corners from the benches in `benches/`, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

## Layout of the repository

| folder | holds |
|---|---|
| `cells/` | one SPICE subcircuit per block, `gyr_core.spice` and `gyr_channel.spice` |
| `benches/` | plain ngspice decks, one per bench, the test board includes (`testbench.inc`, `supply.inc`, `sensor.inc`, `stimulus.inc`) and the crossing and pulse grid configurations (`crossings/`) |
| `benches/blocks/` | the designers' own block benches, which gate nothing |
| `tools/` | the measurement code that turns each deck's records into figures |
| `tests/` | pytest tests of that code, and the planted faults |
| `layout/` | the KLayout scripts that draw the core's cells, their wiring helpers and the layout picture |
| `signoff/` | the configurations, the locked limits and the pending list |
| `model/` | the Verilog-A model, its parameter fit (`fit.py`, bench `model`), its noise bench (`noise.py`, bench `model_noise`) and its records |
| `doc/` | the datasheet, the model's equations, the records, the design review table (`design_review.rst`), the design failure notes, the departures from the architecture, the crossing runs (`crossings.rst`) and the curves |
