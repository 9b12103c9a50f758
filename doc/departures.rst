Departures from the architecture
================================

The first cut follows the blocks, ports, operating point and benches of the
gyrstrip architecture. Where it differs, the reason is below. Figures are
from the schematic, in the README's run unless a note says otherwise.

Bias lines carry currents
   ``gyr_bias`` hands each block a current (10 uA into ``ipre_n`` and out of
   ``ipre_p``, 1 uA into ``icomp``, 4 + code uA into ``ish``, 4 uA into
   ``ibuf``), and each block makes its own gate voltages with its own diodes.
   Blocks could then be designed and tested apart, and no gate voltage
   depends on matching across a block boundary. For the same reason the
   preamplifier's MOS resistor takes its gate bias from a replica inside its
   own block, referenced to VCON, rather than from the bias bank.

Core ports for the loop breaks
   ``gyr_core`` brings out the top of the feedback network (``fb``) and the
   compensation output (``isink``) as ports of their own. ``gyr_channel``
   ties them to ``pre`` and ``in``, and the loop bench breaks exactly these
   two wires for Tian's method. The same breaks will serve the extracted
   core, whose layout must therefore keep the two joins outside the cell.

Preamplifier currents
   The input branch carries 332 uA instead of 250 uA, and the PMOS load
   30 uA instead of 80 uA. The extra current lowers the input thermal noise
   and the noise of the sinks and the load referred to the input, which the
   first cut needed (1340 e at 10 pF in its first noise run). The load stays
   in weak inversion within its 0.25 V of headroom, and the sinks drop
   0.35 V across their degeneration. The channel draws 0.644 mW against the
   1.0 mW row (schematic, ``signoff sim signoff/gyrstrip.toml power --corner
   tt``).

Fast start of the preamplifier gate filters
   The architecture filters the sink and load gates of the preamplifier
   near 50 kHz and leaves power-up open. With the filters alone the
   preamplifier came up about 20 us after a 1 us supply ramp at ss_cold.
   Two PMOS switches now short the filter resistors until a timer inside
   the cell (a copy of the load reference into 0.34 pF, read by two
   inverters) opens them, about 20 us after the bias comes up at ss_cold.
   They are off in every operating point, so the noise is that of the
   filters alone.

Compensation current
   The compensation draws about 7.7 uA instead of 1 uA, most of it in the
   fast path's 4 uA tail and its two 1 uA followers, which are biased all the
   time so that the path responds within 100 ns.

Fast path, C1 floor and C1 discharge
   The architecture (section Compensation loop) left the fast path open as a proportional sink at ``in`` or a
   clamp from ``in`` to ``pre``. Both are a conductance from ``pre`` into the
   input node, in parallel with Cf, and the preamplifier stays stable only
   while that conductance is below about 25 uS. The fast path is therefore a
   degenerated pair (about 20 uS at most), and the booster takes a fixed
   share of its current. The ``fast_loop`` bench showed that 20 uS is still
   too much while the fast path carries leakage at 20 pF, where the
   preamplifier's closed-loop pole sits near a few MHz. Three quarters of
   the fast sink now see the rectifier node through 1 MOhm and 3 pF (a pole
   near 50 kHz), so the path keeps its DC conductance but the loop crosses
   on the direct quarter near 2 MHz, and the booster is half the sink
   current. A 5 uA step with a 10 ns edge now takes ``pre`` to its low rail
   for about 6 us before the lagged sink and the booster take over,
   because a loop slow enough to be stable cannot absorb the step inside
   the 150 mV window, and ``out`` settles within 10 mV of its baseline
   only 17.3 us after the step (ss_cold, 20 pF, ``baseline`` bench in the
   CI run of commit ``2a70c60``, extracted core, with ``pre`` read from
   the same deck run again with it saved). Until then ``out`` carries
   false pulses of up to full scale. The C1 floor and the C1 discharge were added for
   the power-up cases of the design review (R2). The booster passes
   through a cascode whose gate is on ``isink``, so it stays off while the
   fast sink and the start-up PMOS hold ``in`` low after a fast supply ramp.
   The booster also passes through MNBL, whose gate sees ``x`` through
   1 MOhm into 1 pF, so it starts about 1 us after the fast path engages.
   A hit of 100 MIP keeps the fast path on for a few hundred nanoseconds
   and so hardly moves C1, while a leakage step still gets its booster. To
   keep the handover of a 5 uA start-up at ss_cold, MNB is 1.5 times MND.

C1 in three units
   C1 is three ``cap_cmim`` units of 45 by 98 um (6.7 pF each), because one
   MIM device may cover at most 5625 um2 and the core is drawn at a
   channel pitch of 55 um.

Shaper feedback and gain
   The shaper's feedback resistor is a 334 kOhm rppd resistor rather than the
   PMOS transistor of the architecture (section Blocks), and its load
   capacitor is an NMOS gate rather than a MIM. A MOS feedback resistor
   follows mobility, so the shaper slowed down when hot just as the
   preamplifier did, and the peaking time left its window where process
   and temperature cross. The poly resistor holds the CR constant within
   2 % over temperature, and the gate capacitor keeps the MIM corner out of
   the RC constant. Cc/Cfs is near 15 (1.42 pF against 92 fF), which puts
   the chain gain near the middle of its window once the poly resistor and
   the quieter preamplifier have taken their share at 20 pF. The CR
   constant is about 31 ns, and the load of the shaper's own loop is about
   0.85 pF, which places the pulse in the middle of its peaking window
   over the grid of supply, temperature and corners. The closed loop then
   has a Q of 0.67 to 0.81 (ss_cold and ff_hot, fits of ``make records``
   at commit ``ec184a7``), so a little ringing adds to the undershoot of
   the Rf Cf decay. The larger load was chosen over a longer CR constant,
   which would keep Q lower, because the CR constant carries the rppd and
   MIM corners and moves the hot end of the peaking time half as much
   again as the cold end.

Decoupling onto the cascode gate
   The 50 pF of ``vdd_pre`` decoupling in each channel has its gate on
   ``vdd_pre`` and its channel on ``ipre_n``, the gate of the NMOS cascode,
   rather than on ``vss``. The fold node then follows ``vdd_pre`` at high
   frequency, so a step on the ``vss`` path no longer reaches ``in`` through
   the input device's gate-drain overlap, and the 128 channels no longer tie
   ``vdd_pre`` to ``vss`` with 6.4 nF. The ``vss`` path read 0.083 instead of
   0.180 MIP/mV at tt (``supply_rejection`` bench, commit ``a7746a2``,
   extracted core), and the preamplifier margin with the 127 copies stayed at
   61.4 degrees or more (``loop`` bench at the three corners, same commit).

Strip returned to ``vdd_pre``
   The architecture leaves the sensor's return open. The benches return it
   to the board's ``vdd_pre``, because the input follows that rail, and the
   datasheet asks the same of the board (section Supply rejection).
