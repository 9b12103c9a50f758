gyrstrip datasheet
==================

gyrstrip is one readout channel for DC-coupled silicon microstrip sensors,
built in IHP SG13G2 with 1.2 V sg13_lv devices. It integrates the charge of
one strip, shapes it into a pulse that peaks about 50 ns after the hit and
holds the pulse on a 1 pF capacitor for a following sampler or multiplexer.
The channel sinks up to 5 uA of strip leakage itself, so the sensor needs
neither coupling capacitors nor bias resistors. It follows the DC-coupled
channel of the APVD_DC chip (A 128 channels analog readout chip (APVD_DC)
for DC-coupled silicon detectors of the CMS tracker, Section 3), moved from
a 5 V process to a supply of 1.08 to 1.32 V.

How it works
------------

Device sizes in this section are those of the schematic. The levels quoted
(the output baseline, the fast sink's edge, the move of C1 per hit) come
from the block benches of the model bench in the CI run named under Runs,
with the core extracted.

::

                 vdd_pre                          vdd
                    |                              |
 strip --in--+--[gyr_preamp]--pre--pf--[gyr_shaper]--sh--[gyr_buffer]--out
             |   Cf, Rf, start-up  |         ^                        Chold 1 pF
             |                     |         | ish
             +--isink--[gyr_comp]--+ vcon    |
                 C1, MC3, fast path          |
           [gyr_bias] <-- ibias, sha[2:0] ---+--> ipre_n ipre_p icomp ibuf

The preamplifier is a folded-cascode charge amplifier. Its PMOS input device
(900/0.5 um, about 330 uA) has source and bulk on their own supply pin
``vdd_pre``. The charge lands on Cf (300 fF), so ``pre`` steps down by
about 12.8 mV per MIP (24,000 e), and a long PMOS in triode (about
1.7 MOhm) discharges Cf with a time constant near 0.5 us. An NMOS follower
copies ``pre`` to ``pf``. The shaper differentiates ``pf`` through Cc
(1.42 pF) into a PMOS common-source stage with a 334 kOhm poly resistor
and 92 fF in its feedback, and its own loop, loaded by about 0.85 pF,
gives the second pole of a band-pass that peaks about 50 ns after the
charge. Both cascodes of the preamplifier are kept short (180/1.5 um and
300/1 um), because their capacitance on ``pre`` and ``fold`` sets the
rise at 20 pF and with it the long end of the peaking time. An NMOS follower puts the pulse on the hold capacitor at ``out``,
positive for charge flowing into ``in``. The decay of Cf through the
feedback resistor is not cancelled, so the pulse falls below its baseline
after the peak and returns over about a microsecond (section Pulse shape
and pile-up).

The compensation holds ``pre`` at VCON. A weak-inversion pair compares the
two and integrates the difference on C1 (20 pF in three MIM units), which
drives the sink MC3 at ``in``. The slow loop is a slow integrator, so a
single 1 MIP hit moves C1 by about 50 uV. A leakage step is taken first by
a fast sink that conducts once ``pre`` is more than about 160 mV below
VCON, far beyond the largest hit, and the slow loop then hands the current
over to MC3, while the output baseline is back within 10 mV in under
20 us. Until then ``pre`` sits at its low rail and ``out`` carries false
pulses of up to full scale, so no reading in that time is valid. After a
0 to 5 uA step with a 10 ns edge ``out`` swings by 434 to 560 mV, and the
row ``baseline_settle`` gives the time until it is back within 10 mV
(``baseline`` bench in the CI run named under Runs, extracted core). A
large hit also drives the fast sink, which takes its charge off
``in`` within a few hundred nanoseconds. The booster that speeds the
handover onto C1 waits about 1 us before it follows the fast sink, so a
hit of 100 MIP leaves C1 nearly where it was and no false pulse follows
(section Large hits). A bias bank with low-voltage cascode mirrors feeds every block from
one 10 uA reference, and the shaper code ``sha[2:0]`` sets the shaper
current (40 + 10 x code uA, code 2 in every figure here).

The preamplifier and the compensation (``gyr_core``) are drawn, at a pitch
of 55 um, so 128 channels stack into a column 7.04 mm tall.

.. image:: gyr_core_layout.png

The core is 1503 by 55 um (``gyr_preamp`` 908 um, ``gyr_comp`` 595 um).
The picture is drawn from the layout scripts by ``make plot``.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - use
   * - ``in``
     - analog input
     - the strip; DC leakage of 0 to 5 uA flows into it
   * - ``out``
     - analog output
     - hold node with 1 pF inside the cell, baseline about 0.16 V at
       ss_cold, 0.37 V at tt and 0.58 V at ff_hot
   * - ``vcon``
     - voltage input
     - rest level of ``pre``, ``vdd`` less 0.25 V, through 10 kOhm and
       100 pF on the board
   * - ``ibias``
     - current input
     - 10 uA into the pin, ramping with the supply
   * - ``sha0``, ``sha1``, ``sha2``
     - CMOS inputs
     - shaper current code, static
   * - ``vdd_pre``
     - supply
     - the input device and its 50 pF of decoupling, which returns to the
       cascode gate
   * - ``vdd``
     - supply
     - every other block
   * - ``vss``
     - ground
     - one path

The channel has no logic. The shaper code drives switches in the bias bank
directly, so no logic bench or digital flow applies.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply ``vdd`` and ``vdd_pre``
     - 1.08 to 1.32 V, each through its own bond wires and rail
   * - temperature
     - -20 to 70 C
   * - detector capacitance
     - 5 to 20 pF, with 10 Ohm of strip resistance per pF
   * - strip leakage
     - 0 to 5 uA, DC
   * - charge
     - 0.25 to 4 MIP (1 MIP is 24,000 e)
   * - ``vcon``
     - ``vdd`` less 0.25 V
   * - ``ibias``
     - 10 uA
   * - hold load
     - the internal 1 pF

Every figure below is taken at one of three corners: tt (typical process,
1.2 V, 27 C), ss_cold (slow process with wcs passives, 1.08 V, -20 C) and
ff_hot (fast process with bcs passives, 1.32 V, 70 C). Every bench feeds the
channel through the board's supply network with 127 other channels drawing
copies of this channel's currents from the shared on-chip rails.

Specification
-------------

The table is written by ``python3 tools/results_table.py build/signoff/gyrstrip
doc/datasheet.rst`` from the report of the ``signoff run
signoff/gyrstrip.toml`` of the CI run named under Runs. Each corner column
gives the worst value there, or the range over the row's conditions (Cdet
5, 10 and 20 pF, leakage 0, 0.1, 1 and 5 uA, supply ramps of 1, 10 and
100 us, as the row names them). The source column says where the figure
comes from. Every transistor row simulates the drawn core from its
extracted layout (capacitance only) and the shaper, buffer and bias bank
from their schematics with junction areas and estimated wire loads. Stretch
rows gate nothing. The rows ``model_agreement``, ``loop_separation`` and
``model_noise_agreement`` judge the model. The rows from
``leakage_fall_settle`` on are the project's own: ``leakage_fall_settle``
holds a falling leakage to the 20 us of the baseline rows,
``loop_separation`` and ``model_noise_agreement`` are described with the
model, and the others in the sections Supply rejection, Large hits and
Pulse shape and pile-up. A status of fail there is an open item (section
Open items).

.. results begin

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
     - status
   * - enc_10pf
     - ≤ 1200 e rms
     - 880
     - 791
     - 997
     - transistors, core extracted
     - pass
   * - enc_10pf_1ua
     - ≤ 1800 e rms
     - 1136
     - 1071
     - 1222
     - transistors, core extracted
     - pass
   * - enc_10pf_stretch (stretch)
     - ≤ 900 e rms
     - 880
     - 791
     - 997
     - transistors, core extracted
     - stretch, gates nothing
   * - charge_gain
     - ≥ 35 and ≤ 70 mV/MIP
     - 47.7 to 53.8
     - 41.4 to 48.9
     - 43.5 to 50.9
     - transistors, core extracted
     - pass
   * - peaking_time
     - ≥ 38 and ≤ 65 ns
     - 45.7 to 58
     - 45.2 to 55
     - 44.5 to 57.1
     - transistors, core extracted
     - pass
   * - linearity
     - ≤ 2 %
     - 0.269
     - 0.273
     - 0.446
     - transistors, core extracted
     - pass
   * - linearity_4mip (stretch)
     - ≤ 2 %
     - 0.61
     - 0.513
     - 1.09
     - transistors, core extracted
     - stretch, gates nothing
   * - baseline_shift
     - ≤ 10 mV
     - 0.0791 to 0.164
     - 0.0958 to 2.92
     - 0.0239 to 0.0241
     - transistors, core extracted
     - pass
   * - baseline_settle
     - ≤ 20 us
     - 6.15 to 8.39
     - 11 to 17.3
     - 2.65 to 3.84
     - transistors, core extracted
     - pass
   * - startup_settle
     - ≤ 20 us
     - 4.11 to 4.61
     - 6.94 to 10.4
     - 0.242 to 1.67
     - transistors, core extracted
     - pass
   * - startup_settle_ramps
     - ≤ 20 us
     - 0 to 7.29
     - 0 to 13.7
     - 0 to 4.14
     - transistors, core extracted
     - pass
   * - startup_settle_low_leakage
     - ≤ 20 us
     - 4
     - 6.53
     - 2.93
     - transistors, core extracted
     - pass
   * - preamp_phase_margin
     - ≥ 55 deg
     - 73.5 to 91.3
     - 72 to 98.6
     - 74.5 to 93.5
     - transistors, core extracted
     - pass
   * - comp_phase_margin
     - ≥ 60 deg
     - 77.5 to 89.7
     - 74.9 to 89.2
     - 78.2 to 97.7
     - transistors, core extracted
     - pass
   * - fast_path_phase_margin
     - ≥ 60 deg
     - 75.1 to 79.5
     - 67.9 to 79.9
     - 70.4 to 76.3
     - transistors, core extracted
     - pass
   * - shaper_phase_margin
     - ≥ 60 deg
     - 75.8
     - 82.8
     - 70.5
     - transistors, core extracted
     - pass
   * - mismatch_yield
     - ≥ 0.95
     - n/a
     - n/a
     - n/a
     - transistors, core extracted
     - pass
   * - power
     - ≤ 1 mW
     - 0.64
     - n/a
     - n/a
     - transistors, core extracted
     - pass
   * - channel_function_tt
     - ≥ 35 and ≤ 70 mV
     - 51.4
     - n/a
     - n/a
     - transistors, core extracted
     - pass
   * - channel_function
     - ≥ 35 and ≤ 70 mV
     - 51.4
     - 42.4
     - 49.9
     - transistors, core extracted
     - pass
   * - model_agreement
     - ≤ 3 %
     - 0.721
     - 0.676
     - 0.262
     - model, fitted to the blocks, against the transistor channel
     - pass
   * - leakage_fall_settle
     - ≤ 20 us
     - 10.6 to 13.5
     - 10.8 to 13.2
     - 5.91 to 7.48
     - transistors, core extracted
     - pass
   * - loop_separation
     - ≥ 4 times
     - 7.86
     - 5.37
     - 9.06
     - model, fitted to the blocks
     - pass
   * - model_noise_agreement
     - ≤ 10 %
     - 1.78
     - 3.24
     - 3.38
     - model against the transistor channel
     - pass
   * - supply_rejection_vdd_pre
     - ≤ 0.1 MIP/mV
     - 0.147
     - 0.238
     - 0.131
     - transistors, core extracted
     - fail
   * - supply_rejection_vdd
     - ≤ 0.1 MIP/mV
     - 0.125
     - 0.164
     - 0.119
     - transistors, core extracted
     - fail
   * - supply_rejection_vss
     - ≤ 0.1 MIP/mV
     - 0.0749
     - 0.087
     - 0.0807
     - transistors, core extracted
     - pass
   * - large_hit_false_pulse
     - ≤ 0.2 MIP
     - 0.0462
     - 0.0754
     - 0.0796
     - transistors, core extracted
     - pass
   * - large_hit_recovery
     - ≤ 3 us
     - 3
     - 5
     - 2.5
     - transistors, core extracted
     - fail
   * - undershoot
     - ≤ 2 %
     - 13.9 to 14.1
     - 9.19 to 9.96
     - 20.2 to 20.3
     - transistors, core extracted
     - fail
   * - pileup_300ns
     - ≤ 3 %
     - 7.71 to 7.94
     - 8.22 to 8.53
     - 8.08 to 8.5
     - transistors, core extracted
     - fail

.. results end

The mismatch row is the share of 40 fixed-seed samples at ss_cold that
hold the gain at 5 and 20 pF and keep ``pre`` within 60 mV of VCON at
5 uA. Power is read at the channel's own pins. The phase margins are the
lower of two runs, with the other channels on the shared rail moving with
this one and held still.

The specification asks that C1/gm_MC3 stays well above 2 Cfp/gm_MC1. In the
APVD_DC chip the pair discharges Cf, so that rule compares the slow loop
with the preamplifier's decay. Here the MOS resistor discharges Cf, and the
same intent reads as the slow loop's time constant C1/(Gm1 gm3 Rf) being at
least four times Rf Cf, which the row ``loop_separation`` holds. Both
ratios, from the parameters that the model bench fits at 5 uA:

.. list-table::
   :header-rows: 1

   * - ratio
     - tt
     - ss_cold
     - ff_hot
   * - C1/(Gm1 gm3 Rf) over Rf Cf (``loop_separation``)
     - 7.86
     - 5.37
     - 9.06
   * - C1/gm3 over 2 Cf/Gm1 (the APVD_DC form)
     - 0.37
     - 0.58
     - 0.39

The APVD_DC form stays below 1, so the channel does not meet the
specification's rule as it is written. With the pair no longer discharging
Cf, its 2 Cf/Gm1 term is no time constant of this loop, and the first ratio
is the one that keeps the slow loop clear of the preamplifier, which the
compensation loop's phase margin confirms. This is listed below among the
departures.

Pulse shape and pile-up
-----------------------

The shaper differentiates ``pf`` with its CR constant (about 31 ns), and
its own loop forms the second pole with a Q of 0.67 to 0.81. The decay of
Cf through the feedback resistor (0.47 to 0.59 us in the model fits) is
not cancelled, so it reaches the shaper's differentiation as a slow tail
of the other sign, and the loop's Q adds a little ringing. After its peak
a lone hit therefore falls below its baseline and returns over about a
microsecond, and a hit that lands in that undershoot reads low by its
depth there. The ``pileup`` bench reads both at 5, 10 and 20 pF, as the
rows ``undershoot`` (the deepest excursion below the baseline after a lone
1 MIP hit, in % of its peak) and ``pileup_300ns`` (the error of a 1 MIP
hit 300 ns after another) of the specification table. The undershoot is
deepest at ff_hot, where the loop's Q is highest (Q and decay from the
model fits of the CI run named under Runs).

Both rows are the project's own and stand open. Cancelling the tail with
a pole-zero network met them, but the network passed every slow move of
``pre`` to ``out`` and broke the baseline rows (design failure note
"Undershoot of 12 % after every pulse"). The model's records give the
baseline and gain under random hits up to 5 MHz.

Large hits
----------

A hit far beyond the linear range takes ``pre`` past the fast path's edge,
and the fast sink takes its charge off ``in``. The booster waits about
1 us before it follows the fast sink, so C1 stays nearly where it was.
The ``large_hit`` bench puts hits of 100 MIP on 1 uA of settled leakage at
10 pF and follows each with 1 MIP check hits. Its rows in the
specification table are ``large_hit_false_pulse``, the largest excursion
of ``out`` above its baseline after the hit has ended, in MIP, and
``large_hit_recovery``, the delay after the hit from which every check
hit reads within 5 %.

The recovery is missed at ss_cold, where ``pre`` returns from the fast
path's edge with the Rf Cf constant (design failure note "False pulse
after a large hit"), and stands open.

Supply rejection
----------------

The input node sits one source-gate drop below the chip's ``vdd_pre``, so
the strip reads any move of ``vdd_pre`` against its own return as charge,
Cdet times the move. At 10 pF that is 2.6 MIP for every millivolt. The
sensor's return (the backplane decoupling and the guard ring) must
therefore be referred to the board's ``vdd_pre``, where its trace leaves
the board decoupling, and never to the board's ground. Note that this also
holds for the bias supply of the sensor, whose decoupling must return to
``vdd_pre``. Every bench returns the strip there.

The ``supply_rejection`` bench steps one board path at a time by 1 mV with
a 10 ns edge, at 10 pF and 1 uA, and reads the largest excursion of ``out``
against the ``vss`` pin. Its figure is that excursion over the 1 MIP
reference hit of the same run, in MIP per mV. Both returns are run. The
table gives the figures of the CI run named under Runs, with the core
extracted:

.. list-table::
   :header-rows: 1

   * - path stepped
     - return
     - tt
     - ss_cold
     - ff_hot
   * - ``vdd_pre``
     - ``vdd_pre``
     - 0.147
     - 0.238
     - 0.131
   * - ``vdd``
     - ``vdd_pre``
     - 0.125
     - 0.164
     - 0.119
   * - ``vss``
     - ``vdd_pre``
     - 0.075
     - 0.087
     - 0.081
   * - ``vdd_pre``
     - ``vss``
     - 2.79
     - 2.29
     - 2.76
   * - ``vdd``
     - ``vss``
     - 0.124
     - 0.163
     - 0.120
   * - ``vss``
     - ``vss``
     - 2.63
     - 2.80
     - 2.56

The project's rows hold each path with the strip on ``vdd_pre`` to
0.1 MIP/mV. The ``vss`` path meets it. The ``vdd_pre`` and ``vdd`` paths
do not, and stay open in ``signoff/pending``. Both come from the shaper.
Its PMOS source sits on ``vdd``, while ``pf`` follows ``vdd_pre``, so a
step of either rail against the other reaches the shaper as a step of
``pf`` and is amplified by Cc/Cfs. That reads as Cf times the step, about
0.08 MIP/mV, and the step itself at the shaper node adds to it. On the
``vdd_pre`` path the input's capacitance to nodes held to ``vss`` (about
0.1 pF, mostly wiring) adds a little more.

Every pulse figure of the specification table is taken with the 127
copies moving with this channel, as for a hit on every channel at once. A
lone hit (copies held) reads a little more and peaks earlier. At tt it
gives 54.1 and 48.8 mV/MIP at 5 and 20 pF against 53.8 and 47.7 with the
copies moving, and 44.8 against 43.5 mV/MIP at ff_hot and 20 pF, so a hit
on every channel at once reads up to 3 % low. The lone peaking time at tt
is 44.5 and 54.9 ns against 45.7 and 58.0 ns. The short end of the
peaking time is therefore a lone hit at 5 pF and the long end a hit on
every channel at 20 pF. Over the pulse grid of the crossings document the
peaking time runs from 38.6 ns for a lone hit at 5 pF (ss transistors
with bcs passives, 1.08 V, -20 C) to 64.4 ns for a hit on every channel
at 20 pF (ss, 1.32 V, 70 C), so its window keeps 0.6 ns at each end
(``make pulse-grid`` at commit ``ee26ac1``, extracted core).

Referring the shaper to ``vdd_pre`` instead was tried in the design
failure notes. On its own it makes the shaper's signal current flow in the
shared ``vdd_pre`` rail, and with all 128 channels hit at once the gain
rose by a quarter at 10 pF, which is the oscillation hazard that the split
supply paths avoid. With the shaper's load capacitor returned to
``vdd_pre`` as well, most of that current closes inside the channel and a
hit on every channel reads about 5 % high. All three paths then met 0.1
MIP/mV (at most 0.096), but only with the preamplifier's ``vdd`` pin also
on ``vdd_pre``. There the preamplifier's load sits about 11 mV lower
against VCON, because it shares the drop of the 128 input devices in the
shared rail, and after a 5 uA leakage step at ff_hot and 20 pF the gain
read 12 % higher than before it (supply_rejection and baseline benches of
commit ``637b6ac``, extracted core). The shaper and the preamplifier
therefore stay on ``vdd``.

The ``vdd_pre`` decoupling (50 pF per channel) returns to the gate of the
NMOS cascode rather than to ``vss``. The cascode gate and with it the fold
node then follow ``vdd_pre``, so the input device's gate-drain overlap no
longer couples ``in`` to ``vss``, and the 128 channels hold no 6.4 nF
between ``vdd_pre`` and ``vss`` to drag one rail with the other. This took
the ``vss`` path from 0.180 to 0.083 MIP/mV at tt (commit ``a7746a2``). At
ss_cold the capacitor sees only 0.21 V between its gate and channel, so it
is barely inverted and both its decoupling and the bootstrap are weaker
there.

Curves
------

Every curve names its run in its corner. They are drawn by ``make
datasheet-plots RUN=... RUN_NAME=...`` (``doc/plots.py``) from the CI run
named under Runs, on the transistors with the core extracted, except where
a curve is marked as the model's.

.. image:: pulse.png

The 1 MIP pulse at 5, 10 and 20 pF. A larger detector slows the
preamplifier's rise, which delays and lowers the peak.

.. image:: enc_cdet.png

ENC against detector capacitance at 5, 10 and 20 pF, from the transistors
(the ``model_noise`` bench, which repeats the noise bench's 10 pF figures)
and from the model fitted at the same corner (dashed). The model's record
from 2 to 30 pF is in the records.

.. image:: linearity.png

Peak against charge at 0 and 5 uA, and the deviation from a straight line
fitted from 0.25 to 3 MIP.

.. image:: baseline.png

``out`` through a 0 to 5 uA leakage step with a 10 ns edge. The fast sink
takes the step and the slow loop hands it over to MC3. Until the baseline
is back, ``out`` swings between its rails in bouts.

.. image:: startup.png

``out`` after a 10 us supply ramp, at 0 and 5 uA.

.. image:: loop_gain.png

Loop gain of the preamplifier and of the compensation by Tian's method,
at 5 and 20 pF with 0 and 5 uA.

Behavioural model
-----------------

``model/gyrstrip.va`` models the channel from ``in`` to ``out`` in seven
state equations, with its noise. The model and its parameter fit are
described in the model document. Its agreement at the three corners is in
the table above (``model_agreement`` and ``model_noise_agreement``), and the
records too long for CI (a slow leakage ramp, pile-up from random hits,
linearity from 0.1 to 6 MIP and ENC from 2 to 30 pF) were run on it with
``make records`` and are written up in the records document. In short, from
the model fitted at tt:

* A leakage ramp from 0 to 5 uA over 2 ms keeps the baseline within
  1.55 mV and the gain within 49.5 to 52.3 mV/MIP. Below about 0.4 uA the
  slow pair cannot move C1 as fast as the ramp asks, so ``pre`` sags up to
  162 mV below VCON, close to the fast sink's edge, and the gain dips by
  about 5 %. A user whose leakage rises faster than about 2.5 nA/us from
  near zero should expect this.
* With random 1 MIP hits the mean baseline moves by less than 1.5 mV up
  to 5 MHz, but its spread grows from 4.6 mV rms at 0.1 MHz to 28.2 mV rms
  at 5 MHz, and the mean gain loss from 0.8 % to 7.7 %. A hit 0.2 to 1 us
  after another sits in its undershoot and reads 5.6 to 19.6 % low.
* The deviation from a straight line is 0.33 to 0.37 % up to 3 MIP,
  0.71 to 0.72 % up to 4 MIP and 2.0 % up to 6 MIP, where the model's
  compression is used beyond its fit.
* The ENC runs from 424 e at 2 pF (ss_cold, 0 uA) to 2515 e at 30 pF
  (ff_hot, 1 uA), and at tt without leakage from 436 e at 2 pF to 2129 e
  at 30 pF.

Departures from the 5 V original
--------------------------------

Cascode headroom
   At 1.08 V a stacked cascode of the 5 V design has no room. The
   preamplifier uses low-voltage cascodes whose gates sit a resistor drop
   from their diodes, long-channel devices wherever headroom is short
   (their threshold is about 0.2 V for NMOS and 0.36 V for PMOS at 10 um,
   far below the short-channel ones) and a VCON referred to the supply,
   0.25 V below ``vdd``. The input node then follows the supply, and the
   feedback resistor's DC current always flows into the input, where the
   sink can take it, at every corner.

Input bulk rail
   The source and bulk of the input device sit on ``vdd_pre``, a rail of
   their own, as in the cure for the oscillation through the supply
   impedance in the APVD_DC chip (Section 4). The input device's large
   transconductance then sees no supply noise of the other blocks.

Split supply paths
   ``vdd_pre`` and ``vdd`` run through separate bond wires and rails and meet
   only on the board, so the shaper's and buffer's currents do not modulate
   the input device's source.

Supply-impedance bench
   The 5 V chip was cured with measurements on its board. Here every bench
   builds the supply network of that paper's simulation model instead:
   board decoupling, bond wires, 0.2 Ohm of shared rail carrying 127 copies
   of this channel's currents and 1 Ohm of private rail. The preamplifier's
   loop gain is judged with the copies moving and held still.

Fast path and start-up device
   The original's leakage changed slowly, so its slow loop alone could
   follow it. Here a leakage step of 5 uA would park tens of pC on the input
   before the slow loop moved, so a fast sink beyond a 160 mV edge takes the
   step, lagged so that its own loop through the preamplifier keeps
   60 degrees, and the slow loop hands the current over to MC3 while
   ``out`` is not yet valid (section How it works). A start-up PMOS from ``pre`` to ``in``
   charges the input at power-up with no leakage, and a timer shorts the
   preamplifier's gate filters for the first 20 us after power-up. Neither
   has a counterpart in the original.

Loop separation rule
   In the APVD_DC chip the pair discharges Cf, and its rule C1/gm_MC3 well
   above 2 Cfp/gm_MC1 keeps the slow loop clear of that decay. Here the MOS
   resistor discharges Cf and the pair only moves C1, so the rule is
   applied as C1/(Gm1 gm3 Rf) at least four times Rf Cf. The original form
   reads below 1 at every corner (table above) and gates nothing.

The design's other departures from its plan, such as the shaper's poly
feedback resistor, are listed with their reasons in the departures document.

Open items
----------

Each open item is listed in ``signoff/pending`` with its reason and stays
printed by CI. Every row of the specification is met at the three corners
and at every crossing run outside CI. Five of the project's own rows stay
open, with status fail in the specification table:

* ``supply_rejection_vdd_pre`` and ``supply_rejection_vdd`` (section
  Supply rejection)
* ``large_hit_recovery``, at ss_cold (section Large hits)
* ``undershoot`` and ``pileup_300ns`` (section Pulse shape and pile-up)

One planted fault is a listed miss. With the shaper's 0.85 pF load a Cfs
drawn at half its width keeps the gain inside its window (52.3 to
66.4 mV/MIP in the fault run of the CI run named under Runs), so no pulse
row catches it, while a second planted fault on
the shaper's load is caught.

The stretch row ``enc_10pf_stretch`` is missed at ff_hot (997 e against
900 e) and gates nothing.

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - run
     - source
   * - specification table
     - ``bash .ci/run`` of commit ``19b5d6f`` on a clean clone with an
       empty HOME (8 cores, 33 minutes), which ran ``signoff run`` on
       both configurations
     - transistors with the core extracted, and the model where marked
   * - loop ratios, the settling and swing after a leakage step, the
       sections Pulse shape and pile-up and Large hits, open items, curves
     - ``bash .ci/run`` of commit ``2a70c60`` on a clean clone with an
       empty HOME (8 cores, 23 minutes), which ran ``signoff run`` on
       both configurations; the layout of that commit had no substrate
       ties between the bypass rows or over the sinks
     - transistors with the core extracted, and the model where marked
   * - records
     - ``make records`` at commit ``ec184a7``
     - model
   * - crossings, pulse grid, lone hit
     - ``make crossings`` and ``make pulse-grid`` at commit ``ee26ac1``
     - transistors with the core extracted
   * - layout picture
     - ``make plot`` at commit ``19b5d6f``
     - the layout scripts
