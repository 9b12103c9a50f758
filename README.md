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

`gyr_core` (preamplifier and compensation) is the drawn core. `gyr_channel` holds the five blocks.

## Results

The table is written by `python3 tools/results_table.py build/signoff/gyrstrip README.md` from the report of the `signoff run signoff/gyrstrip.toml` named below. Every row simulates the channel with `gyr_preamp` extracted from its layout by Magic (capacitance only) and the other blocks from their schematics with junction areas. The drawn `gyr_comp` is still simulated from its schematic, which has lost its estimated wire loads to LVS, because its extracted netlist does not yet give a correct operating point at 5 uA (pending row `core_extracted_rows`). The netlist column gives signoff's own name for the netlist of each row. Each corner column gives the worst value there, or the range over the row's conditions (Cdet 5, 10 and 20 pF, leakage 0, 0.1, 1 and 5 uA, ramps of 1, 10 and 100 us, as the row names them). Stretch rows gate nothing.

RUN_LINE

<!-- results begin -->
<!-- results end -->

The mismatch row is the share of 40 fixed-seed samples at ss_cold that hold the gain at 5 and 20 pF and keep `pre` within 60 mV of VCON at 5 uA. Power is read at the channel's own pins. The phase margins are the lower of two runs, with the 127 other channels on the shared rail moving with this one and held still. The open rows are listed with their reasons in `signoff/pending`, and `doc/design_review.rst` gives the review findings with the runs that cover them.

The drawn core has its own configuration, `signoff/gyr_core.toml`, with DRC, LVS, extraction, one row on each cell alone and the planted layout fault:

| check or row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| DRC, kit deck | 0 errors on both cells | | | 0 |
| LVS | match (29 devices and 10 ports in `gyr_preamp`, 57 devices and 6 ports in `gyr_comp`) | | | match |
| extracted wiring | 3256 fF in `gyr_preamp`, 1251 fF in `gyr_comp` | | | |
| preamp_open_loop_gain, 100 Hz (extracted) | 70.8 dB | 69.7 dB | 70.1 dB | ≥ 66 dB |
| comp_max_sink (extracted) | 22.9 uA | 17.4 uA | 27.5 uA | ≥ 5 uA |
| planted layout fault (replica source on `fb`) | caught by LVS | | | caught |

## Layout

The two cells of the core are drawn by `layout/gyr_preamp.py` and `layout/gyr_comp.py` from the kit's PCells at one channel pitch, 55 um high with `vss` along the bottom and `vdd` along the top, so that 128 channels stack into a column 7.04 mm tall, close to the 55 um pitch of the APV25. Every net runs on its own Metal4 track along the cell, and each device reaches its tracks on Metal3. `layout/wiring.py` holds the wiring helpers that both scripts use. `make gds` builds `build/gds/*.gds` (never committed), and `make plot` draws the picture below (the compensation above the preamplifier).

| cell | width | height | area |
|---|---|---|---|
| `gyr_preamp` | 858 um | 55 um | 47,190 um2 |
| `gyr_comp` | 580 um | 55 um | 31,900 um2 |
| core (both cells side by side) | 1438 um | 55 um | 79,090 um2 |

In the preamplifier `in` enters on the left edge, and `pre`, `pf`, `fb`, `vcon` and the two bias pins leave on the right edge. From left to right the cell holds the cascode and sink gate bypass, the `vdd_pre` decoupling, the input device in its own ntap and ptap rings, the fold-sink degeneration with the reference and follower resistors beside it, the sink reference diode next to the sinks and the cascode (with the bias resistors and gate filters above them), the PMOS load with its reference diode under the two 4.2 pF units of the load gate filter, and the feedback network, where the replica XMRR sits beside XMRF under Cf.

In the compensation `isink` leaves on the left edge, towards the input, and `pre`, `vcon` and `icomp` enter on the right edge. The devices stand in one row along the bottom with the poly resistors above them, and the three C1 units (98 by 45 um each) cover the left half of the cell with their bottom plates on `vss`. From left to right the row holds:

1. MC3 beside its replica XMC3R, and the C1 floor follower XMFL beside XMFLR (R3R lies beside R3 above them).
2. The floor enable and limit, the C1 discharge and the bias reference.
3. A PMOS well with the bias diode, the floor devices and the fast pair's tail.
4. The sinks of the followers side by side, then the followers MFR and MF1 between dummies.
5. A PMOS well with the discharge comparator and the fast pair, where MPR sits beside MPA.
6. The rectifier, the direct and lagged sink mirror and the booster as one group of unit fingers.
7. The slow pair in common centroid (dummy, MC1, MC2, MC2, MC1, dummy) after its self-cascoded tail, then the NMOS mirror and the two PMOS mirrors, each group between dummies.

The followers, the fast pair and the rectifier sit next to each other because the fast path's loop margin is sensitive to the wiring on `t` and `x` (design failure note "Fast-path margin lost to wiring"). For the same reason their Metal4 tracks are the lowest ones. Long poly resistors are folded into series segments, which LVS merges. The C1 net keeps the name `c1` in the extracted netlist, where the `fast_loop` bench reaches it as `xcore.xcomp.c1`.

![gyr_preamp and gyr_comp layout](doc/gyr_core_layout.png)

## Commands

Simulate the whole channel at tt (sensor, supply network with 127 copied channels, bias bank, 1 MIP on 5 uA at 10 pF, 30 us after power-up) and print its figures:

    make sim

Build the drawn cells (`build/gds/gyr_preamp.gds` and `build/gds/gyr_comp.gds`) and the layout picture:

    make gds
    make plot

Run the tests exactly as CI does (pytest on the measurement code, the GDS, then `signoff run` on every configuration in `signoff/`, then the pending list):

    make test

`bash .ci/run` installs what these need first (apt and pip packages). One bench at one corner, while designing: `make bench BENCH=loop CORNER=ss_cold`.

Run the shortest bench of every block at the crossings of the corner ranges (ss hot, ff cold, sf and fs, passives against transistors), three runs at a time, and rewrite the tables of `doc/crossings.rst`. CI never runs these:

    make crossings

## Tools

The project needs `signoff` (the sign-off command installed on the design machines), ngspice with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with its Python module in `$PYTHON_EXE` (the layout scripts load the kit's PCells), Magic and Netgen (signoff extracts and compares the drawn cells with them), Python 3 and pytest. `signoff` judges every row of the specification at the three corners from the benches in `benches/`, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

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
