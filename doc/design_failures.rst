Design failures
===============

Each failure met while building the first cut, with its cause and the fix.
They are grouped by block. Every figure here comes from the schematic,
either from the designers' block benches in ``benches/blocks/`` or from
``signoff sim`` runs of the project benches made while the fix was tried.
The figures of the finished first cut are those of the README's run.

Preamplifier
------------

Open-loop gain of 54 dB
   The PMOS load and the fold sinks ran in moderate inversion with about
   0.12 V each and sat in triode. A wide weak-inversion load (six 200/2 um
   units), longer devices and a 0.16 V resistor drop for the cascode gate
   brought the gain to 66 dB.

Loop gain lost in the MHz band
   The cascode gates hung on high-impedance bias nodes, and the cascode's
   2.5 pF gate-source capacitance coupled the fold node onto them, so 1 MIP
   read 9 mV at ``pre``. Bypass capacitors on ``ipre_n`` and ``ipre_p``, a
   shorter cascode and RC filters on the sink and load gates restored it.

Noise of 1340 e at 10 pF
   The first cut gave about 1340 e at tt. Next to the input device, the
   weak-inversion PMOS load, the fold-sink degeneration and the 50 kOhm gate
   filters of the sinks and the load (400 kHz corners, inside the shaping
   band) dominated. The input current went from 250 to 334 uA (load from 60
   to 40 uA), the gate filters moved to corners near 50 kHz and the PMOS
   filter capacitor became a MIM capacitor, because the PMOS gate capacitor
   sat near threshold and its channel noise reached the output. ENC came to
   928 e at tt.

Operating point latched with 1.1 MOhm gate filters
   With a 10 kHz corner the gate leakage of the wide sinks (about 80 nA)
   dropped 95 mV across the filter resistor and the operating point settled
   with ``fold`` at the rail. 200 kOhm with 15 pF (50 kHz) avoids it.

No convergence with a 30 uA load
   The channel operating point returned NaN with the load at 30 uA, even
   around an ideal compensation. A 40 uA load converges at every corner.

Peaking time of 72 ns at 20 pF
   A 0.6 pF capacitor on ``pre`` held the loop crossover at 15 MHz at 5 pF,
   which slowed the rise at 20 pF and put the channel's peaking time at 72 ns
   (83 ns at ss_cold). With it removed the crossover at 5 pF is 16 to 25 MHz
   with more than 60 degrees, and the peaking time at 20 pF is 60 ns. The
   slower amplifier had also filtered some noise, so ENC rose from 886 to
   about 930 e at tt.

Stretch ENC row missed at tt and ff_hot
   With 935 e at tt and 1051 e at ff_hot (10 pF), the 900 e stretch row
   was missed. Beside the input device (689 e), the PMOS load and the
   fold-sink degeneration gave about 340 and 320 e. Both are held near weak
   inversion by the 0.25 V between VCON and the rail, so their noise follows
   their current and, for the resistor, the voltage across it. One attempt
   was made on the schematic with the noise bench at 10 pF
   (``signoff sim signoff/gyrstrip.toml noise --corner CORNER --at cdet=10p``).

   1. The drop across the sink degeneration went from 0.2 to 0.35 V (XRNS,
      XRND and XRNF 134 um long instead of 77 um): 917 e at tt.
   2. The load went from four to three units (30 uA), with 37 sink units
      instead of 38, so the input keeps 332 uA: 904 e at tt. The 30 uA load
      that failed to converge in the first cut converged in every bench
      listed below.
   3. A second 8.5 pF MIM on the load gate filter gave 906 e and was
      dropped.

   With 1 and 2 the ENC is 900 e at tt (899.6), 1010 e at ff_hot and 788 e
   at ss_cold, and the rest of the preamplifier gives 468 e at tt instead of
   535 e. The stretch row is met at tt by less than 1 e and still missed at
   ff_hot by 110 e. The change costs no locked row in these schematic runs
   (``signoff sim signoff/gyrstrip.toml BENCH --corner CORNER``): peaking
   time at 20 pF 59.0 ns at ss_cold (was 60.4) and 61.0 ns at ff_hot (was
   59.5), charge gain 40.4 to 61.3 mV/MIP, preamplifier phase margin 64.3,
   63.9 and 62.3 degrees at tt, ss_cold and ff_hot (was 65.5, 63.8 and
   64.1), linearity at most 0.47 %, power 0.644 mW at tt, startup 16.2 us
   at ss_cold and a mismatch yield of 1. It was kept. The input device's
   channel and induced gate noise (about 600 and 300 e) and its 1/f noise
   (170 e) are what is left, and only a larger input current or a lower
   input capacitance would move them. On the extracted layout the ENC is
   896, 784 and 1005 e at tt, ss_cold and ff_hot, so the stretch row stays
   missed at ff_hot.

First layout with seven DRC rules failed
   The first draw of the preamplifier failed seven rules of the kit deck
   (``signoff run signoff/gyr_core.toml --only drc,lvs,pex``). The inner
   metals of the via stacks fell below the minimum areas of Metal1 and
   Metal2, the contacts of abutted tap strips came closer than 0.18 um at the
   corners of the input device's rings, the nBuLay of the fb and vcon well
   taps was 2.5 um apart against 3.2 um, and the upper gate bypass rows were
   more than 20 um from a substrate tie (LU.b). Pads on the stacks, ring
   strips with gaps (and nBuLay filled across the gaps), a 1 um shift of the
   replica well and a ptap row above the capacitor rows fixed them.

First layout open at fb and psg
   The cmim PCell draws its TopMetal1 plate 0.07 um inside the MIM. The
   TopMetal1 strips that join the two load filter units and lead out to the
   ``fb`` and ``psg`` tracks started at the MIM edge, missed the plates by
   0.03 um and left notches, so LVS found both nets open. The strips now
   start 1 um inside the plates.

Fingers more than 20 um from a substrate tie
   The kit's latch-up rule LU.b asks that every part of the N+ active outside
   NWell lie within 20 um of a substrate tie. With ties only along the vss
   rail and above the capacitor rows, eight pieces of the drawn preamplifier
   of commit ``2ca0eec`` were farther: the upper ends of the second gate
   bypass row and the lower ends of the third (y 21.3 to 30.6 um, x 2 to
   173.5 um), and the upper ends of the 24 um sink fingers and the 20 um
   cascode fingers (y 21.3 to 26.5 um, x 387.5 to 472.8 um), 1396 um2 in all.
   The kit deck as signoff runs it flags only an active shape with no tie
   within 20 um of any of its parts, so its drc passed. A 0.7 um ptap strip
   now runs between the second and third bypass rows and another over the
   sinks and the cascode, both tied to ``vss``. A KLayout region check of the
   drawn cell (N+ active outside NWell, less the ptap grown by 20 um, and
   again by 19 um) then leaves no part, in either cell of the core; that
   check is not part of CI. ``signoff run signoff/gyr_core.toml --only
   drc,lvs,pex`` passes with the strips at commit ``19b5d6f``, and the same
   command gives 3270 fF of extracted wiring in the preamplifier there
   against 3258 fF at commit ``2ca0eec``.

Loop bench stalled on the extracted preamplifier
   With the extracted cell in the channel, the loop bench at ss_cold, 20 pF
   and 5 uA lost its operating point (gmin and source stepping failed) and
   ran a transient operating point for more than six minutes. Magic leaves
   the body of each poly resistor as a net that only its capacitance to
   ground holds, which the schematic never had. A 10 TOhm shunt on every
   node (``rshunt=1e13`` in the ngspice options of both configurations) lets
   it converge in about a minute, with 91.9 and 77.8 degrees against 92.1 and
   78.0 on the schematic. The first try, 1 TOhm, drove 0.5 pA through the
   charge probe, above the 0.38 pA floor at which the hit finder ends a
   pulse, so the startup and baseline benches merged their hits and gave no
   value. A shunt of 1000 TOhm was too weak to help.

Supply steps read as charge
   A 1 mV step with a 10 ns edge on one board path, at 10 pF and 1 uA, read
   0.282, 0.126 and 0.180 MIP/mV at ``out`` for the ``vdd_pre``, ``vdd`` and
   ``vss`` paths with the strip on the board's ``vdd_pre``, and 2.88 and
   2.70 MIP/mV on the ``vdd_pre`` and ``vss`` paths with the strip on the
   board's ``vss`` (``supply_rejection`` bench at tt on the circuit of commit
   ``e5589b6``, in an earlier 42 us record, extracted core). With the strip
   on ``vss`` the input, which follows ``vdd_pre``, moves against the strip
   by the whole step, so only the ``vdd_pre`` return can meet the
   project's 0.1 MIP/mV. Three parts remained. The shaper's source on
   ``vdd`` reads either supply step against ``pf`` with its gain of about
   17 (about 0.1 MIP/mV on the ``vdd`` and ``vdd_pre`` paths), ``in`` has
   about 0.45 pF to nodes held to ``vss`` (the gate-drain overlap of the
   input device onto the fold node, whose cascode gate was bypassed to
   ``vss``, and about 76 fF of wiring), and the 128 decoupling capacitors
   on ``vdd_pre`` delay the chip's ``vdd_pre`` behind the strip by the shared
   rail's 0.26 Ohm times 6.4 nF. Removing the decoupling alone left 0.229,
   0.122 and 0.107 MIP/mV. The attempts below were made at tt on
   hand-edited copies of the flattened deck (extracted netlists edited,
   leakage applied as DC, 18 us record) on the circuit of commit
   ``e5589b6``.

   1. The decoupling returned to the cascode gate ``ipre_n`` (gate on
      ``vdd_pre``, channel on ``ipre_n``), so that the fold node follows
      ``vdd_pre``: 0.146, 0.118 and 0.082 MIP/mV. Kept. The bench then read
      0.152, 0.120 and 0.083 at tt and 0.238, 0.156 and 0.096 at ss_cold
      (commit ``a7746a2``, extracted core), where the capacitor has 0.21 V
      across it and is barely inverted. The ``vdd_pre`` and ``vdd`` paths
      still fall short because of the shaper.
   2. The shaper's supply port joined to ``vdd_pre`` at the channel level,
      on top of attempt 1: 0.098, 0.017 and 0.081 MIP/mV, but the reference
      hit read 71.0 against 56.4 mV/MIP. The shaper's signal current (about
      3 uA peak per MIP) now flows in the shared ``vdd_pre`` rail, and with
      the 127 copies moving, as for a hit on every channel at once, the
      chip's ``vdd_pre`` moves against the strip in phase with the hit. With
      the copies held the gain was 56.3 mV/MIP. This is the positive
      feedback through the supply that the split paths avoid, and it grows
      with Cdet, so it was dropped.
   3. Attempt 2 with the preamplifier's ``vdd`` port also on ``vdd_pre`` and
      the shaper's load capacitor XCl replaced by a 0.6 pF capacitor to
      ``vdd_pre``, so that the shaper's signal current closes locally:
      0.089, 0.001 and 0.088 MIP/mV with 60.2 mV/MIP (7 % of crosstalk at
      10 pF). No MOS capacitor is inverted between ``sh`` and ``vdd_pre``
      over the shaper node's range, and a MIM capacitor would add its corner
      to the RC constant that the peaking-time notes of the shaper already
      find too wide, so this was not carried into the cells.
   4. Attempt 3 carried into the cells (commit ``637b6ac`` with the core
      extracted, reverted in ``cdd053e``): the shaper's supply port and the preamplifier's ``vdd``
      pin joined to ``vdd_pre``, XCl a 0.6 pF MIM from ``sh`` to the
      shaper's supply, and the body of the shaper's poly resistor on an
      n-well at that supply. A gate capacitor between ``sh`` and the supply
      sees only 0.3 to 0.55 V and loses up to half its capacitance over a 3
      MIP swing, so the MIM was used. The ``supply_rejection`` bench read
      0.088, 0.005 and 0.087 MIP/mV on the ``vdd_pre``, ``vdd`` and ``vss``
      paths at tt, 0.089, 0.044 and 0.093 at ss_cold and 0.096, 0.005 and
      0.094 at ff_hot, so all three rows were met. What is left is the
      preamplifier's own lag. For 10 to 20 ns after a ``vdd_pre`` step
      ``pf`` trails the rail, and the shaper reads Cc times the difference.
      The larger XCl slows the RC constant against it (a 0.43 pF MIM read
      0.103 at ff_hot), and the pulse bench still read 42.7 to 59.8 ns at
      tt, 43.3 to 58.0 ns at ss_cold and 43.1 to 59.5 ns at ff_hot. With the
      copies held, the gain at 10 pF was 56.7 against 59.4 mV/MIP at tt, so
      a hit on every channel at once reads 4.7 % high (4.4 % at ff_hot, none
      at ss_cold, in hand-edited copies of the ``supply_rejection`` deck).
      Noise, linearity, the leakage fall and start-up held at the three
      corners, and the fast path at tt. The baseline bench did not. At
      ff_hot and 20 pF its check hit read 1.120 of the hit before the step
      (1.112 with the copies held, 1.094 at commit ``c26e28a``), beyond the
      10 % that the bench allows, so ``baseline_settle`` read 41.0 against
      20 us. The preamplifier margin with the copies moving also fell to
      58.1, 60.9 and 56.9 degrees at 5 pF and 5 uA at tt, ss_cold and ff_hot
      (loop bench, same commit). The cause is the preamplifier's ``vdd``
      pin. On ``vdd_pre`` its load sits below the drop that the 128 input
      devices make in the shared rail, about 11 mV more than on ``vdd``,
      while VCON follows the board, so the load loses headroom. With the pin
      back on ``vdd`` the check read 1.097 and settled in 3.8 us, and with
      the pin on ``vdd_pre`` and VCON 11 mV lower it read 1.081 (hand-edited
      copies of the same deck). With the pin on ``vdd`` and the rest kept,
      the ``vdd_pre`` path read 0.098, 0.105 and 0.109 MIP/mV and the
      ``vss`` path 0.084, 0.100 and 0.092 at tt, ss_cold and ff_hot, with 7
      to 8 % of crosstalk (hand-edited copies of the ``supply_rejection``
      deck of commit ``c26e28a``). Neither version holds every row, so the
      cells stay as at commit ``c26e28a``.

   The rows ``supply_rejection_vdd_pre`` and ``supply_rejection_vdd`` stay
   open in ``signoff/pending``. On the kept circuit they read 0.152, 0.240
   and 0.137 and 0.120, 0.157 and 0.114 MIP/mV at tt, ss_cold and ff_hot
   (``supply_rejection`` bench of commit ``c26e28a``, extracted core). The
   baseline check suggests that attempt 4 needs about 11 mV more headroom
   for the preamplifier's load on ``vdd_pre``, from the drawn preamplifier
   or from the VCON level. Neither was tried, and the other rows were not
   run with VCON lowered.

   At ss_cold the decoupling of attempt 1 is barely inverted. Drawn instead
   as a PMOS in accumulation (gate on ``vdd_pre``, its well on ``ipre_n``)
   in the same kind of hand-edited copy at ss_cold (circuit of commit
   ``a7746a2``), it took the ``vss`` path from 0.092 to 0.050 MIP/mV and the
   ``vdd_pre`` path from 0.234 to 0.188. The cell does not have it yet,
   because the rows need a well of their own on ``ipre_n`` with its taps.

Compensation
------------

Fast sink leaking at rest
   Narrow mirror devices gave wrong current ratios, so the dead-zone threshold
   nearly equalled the pair current and the fast sink drew 15 nA at rest,
   which showed as a 25 mV offset. Unit devices of equal width fixed the
   ratios.

Clamp conducting backwards
   An NMOS clamp from ``isink`` to ``pre`` was meant to conduct only when
   ``pre`` fell. Because ``in`` sits 0.07 to 0.28 V below ``pre`` in
   operation, it conducted from ``pre`` into ``in`` at rest and latched C1
   high. It was removed.

Fast path ringing between the rails
   A sink at ``in`` driven from ``pre`` is a feedback conductance in parallel
   with Cf. A weak-inversion sink reaches 140 uS at 5 uA, far above the
   25 uS or so that the preamplifier tolerates as resistive feedback with
   8 to 23 pF at its input, so ``pre`` swung between 0.17 and 1.20 V after a
   leakage step. The fast path is now a PMOS pair degenerated by 40 kOhm,
   fed by matched source followers on ``pre`` and on a copy of VCON shifted
   down 0.25 V, so its conductance stays near 20 uS and is zero at rest.

Fast sink leaking 280 nA at ff_hot
   A 40/1 um sink with its gate at 0 V leaked 280 nA at ff_hot and drove
   ``pre`` to 1.25 V at rest. The new sink sits behind a 100 nA current
   rectifier and leaks about 10 nA there.

Slow tail three times too large
   Long devices have a low threshold in this kit, so the 10 nA tail ran at 27
   to 39 nA and the loop crossed too high. The tail device is now 0.5/40 um.

Integrator gain of 30
   The 5 nA mirror outputs with 1 um channels had little output resistance,
   so ``pre`` sat 13 mV lower at 5 uA than at 0 uA. The three mirrors now
   use 4 um channels.

Discharge never off
   The first C1 discharge had its gate on a node that could only fall to the
   pair's tail (about 0.58 V), so it never turned off. It moved to a PMOS
   comparator on the follower outputs, whose output falls to ``vss``. Its
   trip ratio first held ``pre`` 19 mV high at ff_hot, and a 4 to 1 width
   offset with a 0.8 trip ratio fixed that.

Blind after power-up at ss_cold
   With C1 at 0 V after the ramp MC3 was off, so the fast path held ``pre``
   at its edge while carrying the Rf current, and the check hits read 0.82
   of a settled hit. While the fast pair conducts a follower now lifts C1 to
   the gate voltage of an MC3 replica at 40 nA. Its first enable was a copy
   of the rectifier node, which leaked 18 nA into C1 at ff_hot, and it now
   takes the fast pair's current with a PMOS threshold instead.

Slow handover at ss_cold
   With the booster at half the fast-sink current the baseline settled in
   25 us at ss_cold. At 0.75 it settles in 18 us with the old preamplifier
   and in under 4 us with the present one.

Slow start-up with 0.1 uA of leakage at ss_cold
   After the supply ramp the preamplifier's bias settles through its 50 kHz
   gate filters, and for about 8 us ``pre`` sits at the top rail. The C1
   discharge fires and takes C1 to 0.1 V. When the preamplifier recovers,
   ``pre`` falls 144 mV below VCON, just short of the fast path's edge, so
   the fast sink and the C1 floor lift C1 only part of the way, and the
   slow pair's 12.6 nA finishes alone at about 0.6 mV/us. The hit 20 us after
   the ramp reads 0.88 to 0.90 of a settled hit and the row reads 21.0 us. Three
   attempts did not close it:

   1. An early booster from the unrectified quarter copy of the fast pair,
      twice its current onto C1: 25.0 us and 0.898 at 0.1 uA, and the 5 uA
      case went to 20.0 us.
   2. The discharge limited to 150 nA: 21.0 us and 0.898 at 0.1 uA (the
      0 uA case improved to 0.993).
   3. The discharge limited to 250 nA: 21.0 us and 0.888.

   The case stays as its own row (``startup_settle_low_leakage``) and is
   pending. A floor that tracks the rest current of MC3, or a preamplifier
   bias that settles before the compensation acts, are the next candidates.
   With the booster cascode of the fast-ramp fix the case reads the same,
   21.0 us and a check hit of 0.87 (``signoff sim signoff/gyrstrip.toml startup
   --corner ss_cold``, schematic).

   The wait was the preamplifier's bias rather than the floor, and the fast
   start of the gate filters (note "Preamplifier bias late after the supply
   ramp at ss_cold") closes the case at 3.7 us on the extracted core.

Booster off-current at ff_hot
   About 8 nA of booster leakage exceeded the slow pair's range at ff_hot.
   A gate-off dummy NMOS on C1 cancels it.

Booster pumping C1 to the rail after a fast supply ramp
   With a 1 us supply ramp and no leakage, ``pre`` starts low while the
   preamplifier's bias filters settle. The fast sink then pulls ``in`` down
   to about 0.03 V, and the start-up PMOS holds ``pre`` one threshold above
   ``in``, so the two latch each other for about 8 us at tt. All that time
   the booster drove C1 up to 1.16 V, and after the latch let go the 500 nA
   discharge needed about 30 us to bring C1 back (settling 43.2 us at tt).
   The booster now passes through MNBE, whose gate is on ``isink``, so it is
   off while ``in`` is latched low and works as a cascode in operation,
   where ``in`` sits 0.55 V or more above ``vss``. C1 then stays below
   0.23 V during the latch and the 1 us ramp settles in 16.3 us at tt.
   At ss_cold the preamplifier itself comes up only about 11 us after the
   ramp, and the C1 discharge then overshoots while ``pre`` sits at the top
   rail, so the row still misses there (24.0 us with no leakage and 27.3 us with 5 uA) and at ff_hot (21.0 us with no leakage, check hits 0.80 and 0.94 of a settled hit).
   Two more attempts did not close it (scratch runs at ss_cold, 1 us ramp,
   no leakage, settling read from ``out``):

   1. In place of MNBE, a detector on ``isink`` (a 40 nA PMOS source
      against an NMOS on ``isink``) that pulls the rectifier node to ``vss``
      while ``in`` is below about 0.3 V. The latch no longer forms, but the
      C1 floor and MC3 hold ``in`` near 0.25 V until the preamplifier comes
      up, and ``out`` settles about 22 us after the ramp.
   2. The same detector with the discharge limited to 200 nA: about 22 us
      again, since the wait is set by the preamplifier's bias.

   A preamplifier bias that settles faster after the ramp is the next
   candidate. Figures are from ``signoff sim signoff/gyrstrip.toml startup
   --corner CORNER`` on the schematic.

   The fast start of the gate filters in the next note closes the case at
   ss_cold (12.8 us with no leakage and 16.3 us with 5 uA on the extracted
   core). ff_hot had already met the row in the CI run of commit 1655b67
   (9.6 us).

Preamplifier bias late after the supply ramp at ss_cold
   The notes on the start-up with 0.1 uA and on the booster after a fast ramp
   end on the same wait, so we looked at the inner nodes. The probe runs of
   this note are the decks that ``signoff sim signoff/gyrstrip.toml startup
   --corner ss_cold --schematic`` writes, rerun by ``ngspice -b`` in a
   scratch folder with ``pre``, ``in``, C1, ``nsg``, ``psg``, ``nbias``,
   ``pbias``, ``ipre_n`` and ``ipre_p`` saved, and settling is read by
   ``tools/post.py startup`` (schematic).

   With a 1 us ramp and no leakage the load gate is what waits. The MIM of the
   load filter holds ``psg`` at vdd during the ramp, and it falls through
   400 kOhm and 8.5 pF, so the load carries almost nothing for about 10 us.
   ``pre`` floats near 0.7 V, the fast path holds ``in`` near 0.26 V, and
   XMRF passes only tens of nanoamperes because its source sits 0.1 V below
   VCON. When the load comes up ``pre`` goes to the top rail, ``nsg`` is
   still 60 to 70 mV short, ``in`` climbs through XMSU at about 0.05 V/us
   and the C1 discharge takes C1 to 0.02 V. The preamplifier leaves the rail
   about 20 us after the ramp, and the floor then needs about 8 us to lift
   C1 back to its rest level. The check hit 20 us after the ramp reads 0.55
   of a settled hit and the case settles in 30.0 us. With a 10 us ramp the
   same chain ends about 13 us after the ramp (check hit 0.85, 21.0 us).

   Two probes separated the causes (1 and 10 us ramps, no leakage):

   1. XRFN and XRFP ten times shorter: 13.9 and 10.3 us. This only confirms
      the cause, since the filter corners would then sit near 500 kHz,
      inside the shaping band.
   2. XMSU four times wider: 28.1 and 20.0 us. ``in`` charges faster, but
      the wait for the bias stays.

   The fix shorts the two filter resistors during start-up. PMOS switches
   XMSN and XMSP sit across XRFN and XRFP with their gates on a node
   ``release``, which is low while a timer runs. The timer is a MIM (XCST)
   on node ``timer``, which power-up leaves at ``vss``, charged by XMST
   from a copy of the load reference. The switches are PMOS because an
   NMOS gate cannot rise far enough above ``nsg`` (0.71 V) at 1.08 V. In
   any operating point ``timer`` and ``release`` sit at vdd, so the
   switches are off in every small-signal bench and the filters keep their
   50 kHz corners. Three timers were tried:

   1. XMST 2/10 um (about 50 nA) into 0.2 pF, on the switch gates
      directly. The switches opened about 3 us after the bias came up. With
      a 1 us ramp that was enough (15.0 us), but with a 10 us ramp they
      opened during the ramp and the case still read 21.0 us (schematic
      probes).
   2. XMST 1/40 um (about 7 nA) into 0.5 pF, on the switch gates directly.
      The node rose about 14 mV/us at ss_cold and the switches opened 12 to
      20 us after the bias came up. The startup figures at ss_cold were
      5.1, 4.2 and 12.9 us (10 us ramp with no leakage and with 0.1 uA, 1 us
      ramp, extracted core). But ``signoff sim signoff/gyrstrip.toml
      fast_loop --corner ss_cold`` (extracted core) lost its operating point
      at 20 pF and 5 uA (gmin and source stepping failed), where the cell
      without the switches converges. With a nodeset of the timer node to
      vdd, or the node tied to vdd, the same deck converged at once, so the
      weak node on the switch gates was what Newton could not resolve.
   3. The same XMST into 0.34 pF, with the switch gates behind two
      inverters of long devices, which switch when ``timer`` crosses
      mid-rail (about 20 us after the bias comes up at ss_cold). This is
      kept. ``fast_loop`` at ss_cold then reads 68.2 to 76.7 degrees, as the
      core did before the change.

   With the kept timer ``nsg`` and ``psg`` follow their references, which
   settle within about 5 us, and only the C1 floor is left to wait for.
   The table gives the startup figures at ss_cold.

   ====================  ======================  ======================
   ramp, leakage         before (CI, 1655b67)    kept (extracted core)
   ====================  ======================  ======================
   10 us, none           23.6 us                 11.2 us
   10 us, 0.1 uA         21.0 us                 3.7 us
   10 us, 5 uA           14.0 us                 13.1 us
   1 us, none            30.8 us                 12.8 us
   1 us, 5 uA            25.2 us                 16.3 us
   100 us, none          met                     9.1 us
   100 us, 5 uA          met                     5.5 us
   ====================  ======================  ======================

   The kept figures are from ``signoff sim signoff/gyrstrip.toml startup
   --corner ss_cold``, with both core cells extracted from the drawn
   layout. The check hit 20 us after the ramp reads 0.95 to 1.02 of a
   settled hit in every case. With no leakage and a 10 us ramp the figure
   is set by ``out`` leaving its 10 mV band while the floor lifts C1 (the
   second timer read 5.1 us there and the schematic probe of the kept one
   10.6 us). In some of these runs the 5 uA cases lost their settled
   reference hit (it read about 1/1000 of a hit). That was the hit finder's
   fault, described in "Railed reference hits with the extracted
   compensation", and these runs predate its fix.

   The switches and XMST are drawn in a vdd well above the replica chain,
   where the cell had room. The inverters sit at the right end above XCST,
   whose bottom plate lies on the ``vss`` track. The cell grows from 858 to
   880 um.

   The small-signal rows do not move, since the switches are off in the
   operating point. With both core cells extracted (``signoff sim
   signoff/gyrstrip.toml BENCH --corner CORNER``) the ENC at 10 pF is
   897.4 e at tt and 1019.2 e at ff_hot, against 897 and 1018 e in the
   CI run. At ss_cold the preamplifier margin is 65.3 to 91.9 degrees, the
   compensation margin 75.0 to 89.2 degrees, the fast-path margin 68.2 to
   76.7 degrees, and the 0 to 5 uA step shifts the baseline by 0.05 and
   0.04 mV and settles in 10.9 and 17.3 us at 5 and 20 pF. ``signoff run
   signoff/gyr_core.toml`` passes DRC, LVS, the planted fault and its rows
   (open-loop gain 69.7 dB, largest sink 17.4 uA at ss_cold).

Fake pulse when the filter start ends
   With the first timer, ``release`` rose from 0 to vdd in about 20 ns when
   the timer crossed mid-rail. Through the gate capacitance of the two
   switches the edge kicked ``nbias`` by 2 mV, ``pre`` stepped by about
   -3 mV and ``out`` showed a pulse of +13 mV, about a quarter of a MIP, some
   24 us after a 1 us ramp at tt and ff_hot. That pulse set the startup
   figure to 24.4 us at tt and 23.7 us at ff_hot after a 1 us ramp, and to
   19.8 and 19.0 us after a 10 us ramp (``signoff sim signoff/gyrstrip.toml
   startup``, extracted core). The review of the change found it too.

   Probe runs of the startup deck at tt after a 1 us ramp (the extracted
   netlist edited by hand, ``ngspice -b`` in a scratch folder) split the
   pulse. The switch charge and the wiring of ``release`` beside ``psg``,
   ``nsg`` and ``ipre_p`` (1 to 2 fF each) gave about half of it each. The
   pulse on ``out`` read 13.1 mV as drawn, 7.4 mV with 0.5/0.13 um switches,
   7.0 mV without the ``release`` wiring capacitance and 1.3 mV without
   both. A 250 kOhm resistor into 1 pF on the switch gates gave 1.9 mV, and
   500 kOhm into 1 pF gave 1.1 mV.

   Three attempts were made:

   1. The second inverter pulled up through a 0.3/10 um PMOS into 0.6 pF
      (XCRL), so ``release`` rose in about 1 us, ``nbias`` moved by 0.4 mV
      and ``out`` by less than 0.9 mV, and every startup case settled within
      16.3 us at every corner (9.4 us at tt after a 1 us ramp, extracted
      core). But in the CI run of commit ``42396a8`` the loop bench lost its
      operating point at ss_cold with no leakage, at 5 and 20 pF (gmin
      stepping, source stepping and the transient operating point all
      failed at the fine search for the C1 rest level, and a fresh operating
      point at that level failed as well, in reruns of the deck). A nodeset
      on the timer nodes, a coarser last search step and a 1 pA floor under
      the leakage's noise diode did not help, so it was taken out again.
   2. The inverter keeps its 0.6/1 um pull-up, and its output
      ``release_drive`` reaches the switch gates through a 0.5/150 um rhigh
      resistor (XRSL, about 400 kOhm) with 1 pF on ``release`` (XCRL, a
      25 by 25 um MIM). At DC ``release`` sits on the strong inverter
      through a resistor that carries no current. The ``release`` track now
      runs below ``timer``, away from ``psg`` and ``ipre_p``. Every case
      below was met, and this is kept.
   3. The inverter and its 20 ns edge unchanged, with the switches shrunk
      to 0.5/0.13 um (a wider Metal1 pad on their gate contacts for M1.d)
      and the ``release`` track moved below ``waiting``, away from ``psg``.
      After a 1 us ramp the startup figure read 10.3 us at tt and 7.2 us at
      ff_hot with no leakage and 16.0 us at ss_cold with 5 uA, and the loop
      bench at ss_cold with 5 pF and no leakage read 66.8 and 89.2 degrees.
      But at ss_cold with 20 pF and no leakage the loop bench lost its
      operating point again (gmin stepping, source stepping and the
      transient operating point failed in four search sweeps), so this was
      not kept.

   The table gives the startup figures of attempt 2 (``signoff sim
   signoff/gyrstrip.toml startup --corner CORNER --at ramp=RAMP --at
   ileak=LEAK``, extracted core). The check hits read 0.96 to 1.05 of a
   settled hit in every case.

   ====================  ==========  ==========  ==========
   ramp, leakage         tt          ss_cold     ff_hot
   ====================  ==========  ==========  ==========
   1 us, none            9.4 us      12.8 us     6.8 us
   1 us, 5 uA            7.8 us      16.3 us     3.8 us
   10 us, none           7.2 us
   10 us, 5 uA           3.1 us
   100 us, none          1.6 us      9.1 us      1.1 us
   100 us, 5 uA          2.0 us      5.5 us      2.3 us
   ====================  ==========  ==========  ==========

   The loop bench found its operating point in every case that was run
   (``signoff sim signoff/gyrstrip.toml loop --corner CORNER --at cdet=CDET
   --at ileak=0``). The preamplifier margin read 66.9 and 91.9 degrees at
   ss_cold with 5 and 20 pF, 67.8 at tt and 71.0 at ff_hot with 5 pF, and
   the compensation margin 89.2, 89.2, 89.7 and 100.2 degrees. The
   fast-path margin at ss_cold, 20 pF and 5 uA read 68.2 degrees, as
   before. At tt the baseline bench gave shifts of 0.056 and 0.061 mV and
   settling of 5.7 and 9.8 us at 5 and 20 pF, the pulse bench 45.7 to
   58.3 mV/MIP and 45.5 to 62.8 ns, and the power bench 0.642 mW, all as in
   the CI run of commit ``5ceb234``. ``signoff run signoff/gyr_core.toml``
   passes DRC, LVS, the planted fault and its rows. XRSL lies above the
   feedback devices and XCRL at the right end, so the cell grows from 880
   to 908 um.

Slow pair range used up at ff_hot
   At ff_hot and 5 uA the off-currents around C1 (booster, dummy,
   discharge) nearly match the 10 nA tail, so ``pre`` rests 58 mV below
   VCON with no mismatch. The 40 fixed-seed mismatch samples of the first
   cut at ff_hot (``signoff sim -j 2 signoff/gyrstrip.toml mismatch
   --corner ff_hot``, schematic) gave offsets of 45 to 76 mV, and 14 of them
   lay beyond 60 mV (share 0.65). Doubling the tail to about 20 nA kept the
   compensation loop at 69.7 degrees or more, but the 0 to 5 uA step at
   ss_cold and 20 pF then settled in 16.7 us instead of 3.5 us, so it was
   not kept. Lowering the off-currents into C1 (booster and discharge
   devices with less leakage, or a dummy whose drain follows C1) is the
   next candidate.

   Part of that offset came from the operating point. Reached by a leakage
   step from no leakage (see "Railed reference hits with the extracted
   compensation"), the nominal offset at ff_hot reads 45.8 mV, and the 40
   samples read 29.8 to 59.1 mV, so all 40 stay within 60 mV
   (``signoff sim -j 3 signoff/gyrstrip.toml mismatch --corner ff_hot``,
   extracted core). The margin is thin, and the off-currents into C1 remain
   the place to win it back.

Fast path ringing while it conducts
   While the fast path carries leakage it closes a loop through the
   preamplifier, roughly ``G(s) / (s Cf)`` times the preamplifier's
   closed-loop response. With about 20 uS of conductance that loop crossed
   near 7 MHz at 20 pF, where the preamplifier has already turned its phase,
   so ``pre`` rang at 5 to 9 MHz with a damping ratio near 0.1 after a fast
   ramp with 5 uA and after the 0 to 5 uA step at ff_hot. The ``fast_loop``
   bench measures this loop with C1 held at its zero-leakage level. The
   first cut read 26.8 to 44.4 degrees at tt, 15.7 to 35.1 at ff_hot and
   47.8 to 51.7 at ss_cold with 1 uA, where the operating point at 5 uA did
   not converge. Three attempts did not close it:

   1. A lag in the rectifier mirror: half of the fast sink straight from
      the diode node and one and a half times through 1 MOhm and 3 pF, with
      the booster unchanged. The margin reached 64 to 77 degrees at every
      corner, but at ss_cold and 20 pF the 0 to 5 uA step railed ``pre`` low
      for 3 us, put about 3.6 pC on ``in`` (which rose 165 mV), drove C1 to
      0.99 V and left ``pre`` railed high for another 10 us.
   2. The same lag with a 12 uA fast tail: 60.7 degrees at ff_hot, 20 pF
      and 5 uA, and ``pre`` still railed low at ss_cold for 2 us.
   3. The same lag with half the booster: ``pre`` railed low at ss_cold for
      5 us.

   The fast sink is now a lag in the rectifier mirror, and the booster is
   smaller. The diode MND has two units. One unit (MNO, a quarter of the
   sink) takes its gate from x directly, and three units (MNL) take it
   through a 1 MOhm rhigh resistor and a 3 pF MIM unit (about 50 kHz). The
   sink is still twice the pair current at DC, so ``pre`` carries 5 uA
   within 0.43 V of VCON at ss_cold. Above a few hundred kHz only the direct
   quarter is left, so the loop crosses near 2 MHz. The booster (MNB) now
   equals MND, half the DC sink instead of three quarters, and it is driven
   from x alone.

   The booster was the windup of the earlier attempts. After a fast step
   ``pre`` sits at the low rail until MC3 takes over, because the lagged
   sink cannot follow within the 100 ns or so that the loop needs, and
   while it sits there the booster drives C1 at its full current. A weaker
   booster gives C1 less overshoot. With it the 0 to 5 uA step at ss_cold
   and 20 pF rails ``pre`` low for about 7 us, takes C1 to 0.85 V against a
   final 0.77 V and leaves ``pre`` at the high rail for about 4 us while the
   discharge brings C1 back. The ``out`` record settles in 16.6 us and the
   check hit reads 1.007 of the one before. No ringing is left in the
   records. A booster of a quarter of the sink settled in 16.5 us and one
   of three quarters in 17.8 us, and only half kept the 5 uA start-up at
   ss_cold within its row (14.1 us against 21.0 us with a quarter).

   Other variants were not kept. With MND of four units, eight lagged
   units and a direct unit of 4 um length (about one eighth) the margin
   fell to 39 to 63 degrees, because the crossing then sits where the lag
   still turns the phase. The same with a 2 MOhm lag met 67 to 78 degrees,
   but MND then works in weak inversion, so x rises little above its
   final level and the lagged node charged too slowly. ``pre`` stayed at
   the low rail for 13 us and the step settled in 23.6 us. Four lagged
   units on two stalled the operating point of ``fast_loop`` at ff_hot and
   20 pF.

   The change costs the start-up case at ss_cold with no leakage, which
   reads 23.2 us instead of 17.1 us. The check hit 20 us after the ramp
   reads 0.88 of a settled hit, because ``pre`` then sits about 155 mV below
   VCON while the lagged sink is still charging. The row
   ``startup_settle`` is pending for this case. Figures are from ``signoff
   sim signoff/gyrstrip.toml BENCH --corner CORNER`` on the schematic, and
   the table below gives the kept cell.

   ==========================================  ============  ============  ============
   figure (limit)                              tt            ss_cold       ff_hot
   ==========================================  ============  ============  ============
   ``fast_loop`` margin, deg (60)              70.3 to 77.4  73.7 to 78.6  63.9 to 73.8
   ``baseline`` shift at 5/20 pF, mV (10)      0.05/0.06     0.05/0.06     0.04/0.04
   ``baseline`` settling at 5/20 pF, us (20)   5.2/8.6       9.9/16.6      2.6/2.5
   ``baseline`` check ratio at 5/20 pF         1.005/1.014   1.003/1.007   1.032/1.068
   ``loop`` compensation margin, deg (60)      80.9          79.5          84.5
   ``loop`` preamplifier margin, deg (55)      65.5          63.8          64.5
   ``startup`` at 0/5 uA, us (20)              8.5/2.5       23.2/14.1     3.6/1.5
   ``linearity``, % (2)                        0.21          0.11          0.41
   ``channel``, mV (35 to 70)                  52.5          54.4          49.1
   ``startup`` 1 us ramp at 0/5 uA, us         16.1/10.0     29.0/25.8     9.4/3.8
   ``startup`` 100 us ramp at 0/5 uA, us       1.6/1.5       8.3/5.1       1.1/2.1
   ``startup`` with 0.1 uA, us                 6.3           21.0          5.2
   ==========================================  ============  ============  ============

   The 40 mismatch samples at ss_cold (``signoff sim --samples 40
   signoff/gyrstrip.toml mismatch --corner ss_cold``) all pass, with
   ``pre`` 1.0 to 18.1 mV from VCON and gains of 44.8 to 56.3 mV/MIP.

Straps 0.1 um apart on 1 um fingers
   The first drawing of the compensation failed M2.b in seven places. The
   MOS helper strapped the sources at 0.3 and the drains at 0.7 of the
   finger width, which leaves 0.1 um between the two Metal2 straps on the
   1 um fingers of XMB0, XMBP, XMF1S, XMFRS, XMCS, XMCL and XMDL. On
   multi-finger devices with fingers under 1.3 um the source strap now runs
   above the diffusion, and the source stripes reach it on Metal1. No device
   of the preamplifier has such fingers, so its layout is unchanged.

Resistor segments at 1 um pitch
   RA2 and ROFF are drawn as serial rppd arrays, which LVS merges into the
   schematic's single resistors. At the PCell's 1 um segment pitch the
   arrays failed pSD.b, EXTB.b, EXTB.c and Sal.b between the segments. At
   1.4 um pitch they pass.

Fast-path margin lost to wiring
   In the first floor plan the fast pair sat at the right end of the cell,
   about 440 um from the rectifier and 250 um from the followers, and much
   of those tracks ran under the bottom plates of C1. The extracted cell
   put 83 fF of wiring on ``x`` and 83 fF on ``t`` (the schematic had 10 fF
   for each). With the extracted core at tt the ``fast_loop`` margin fell to
   10.6 to 47.2 degrees, against 34.0 to 55.7 with only the preamplifier
   extracted. Three changes brought the wiring down:

   1. The fast pair moved to the end of its well next to the rectifier, the
      followers came right after the rectifier, and ROFF and RA2 were
      folded beside them (``x`` 20 fF, ``t`` 49 fF, margin 22.6 to 51.3
      degrees).
   2. The fast pair and the discharge comparator got a well of their own
      between the followers and the rectifier, and the tracks spread from
      0.8 to 1.1 um pitch (``x`` 14 fF, ``t`` 37 fF, margin 25.9 to 52.0
      degrees).
   3. The fast-path tracks moved to the bottom of the track band, which
      shortens their Metal3 drops (``x`` 11 fF, ``t`` 27 fF, margin 27.8
      to 54.3 degrees).

   In the first two steps the case with 5 pF and 5 uA spent more than four
   minutes in its transient operating point and was stopped, so those ranges
   cover the other three cases. With 1 uA the margin now stays 6.2 and 8.4
   degrees (20 and 5 pF) below the core with the compensation from its
   schematic, and with 5 uA at most 1.4 degrees below it. The row
   ``fast_path_phase_margin`` was already pending on the schematic. The
   figures are from ``signoff sim signoff/gyrstrip.toml fast_loop --corner
   tt``.

   With the lagged sink of "Fast path ringing while it conducts" drawn, the
   extracted cell carries 15.7 fF on ``x``, 27.0 fF on ``t`` and 20.6 fF on
   ``xl``. The RL heads sit right above the MNO and MNL gates, and CL lies
   over the slow pair rather than over the ``x`` and ``t`` tracks. The
   margin now loses at most 0.02 degrees to the wiring. Over 5 and 20 pF and
   1 and 5 uA the extracted core reads 69.7 to 77.5 degrees at tt, 68.2 to
   76.8 at ss_cold and 64.5 to 75.1 at ff_hot, and the same core with the
   compensation from its schematic reads 69.2 to 76.8, 68.3 to 76.3 and
   64.1 to 74.5. The remaining gap to the table of that note comes from the
   extracted preamplifier.

Rail tie on a device drop
   The first drawing of the lagged sink failed M3.a and M3.b at
   (475.0, 0.9). The sink mirror group had grown by 25 um, and one of the
   vss ties of the substrate rail, drawn at a fixed x, now sat on the Metal3
   drop of a device pin. Each rail piece is now tied at the free place
   nearest its middle, at least 1 um from every device drop, and resized
   devices move the ties with them.

Loop bench without an operating point at 5 uA
   With both cells extracted, ``signoff sim signoff/gyrstrip.toml loop
   --corner tt --at ileak=5u`` found no operating point. Gmin and source
   stepping failed, and the transient operating point ended with "timestep
   too small". Nodesets on ``pre``, ``in`` and C1, and then on every net of
   the compensation, taken from the operating point with the compensation
   from its schematic, did not help either. A sweep of C1 through a
   holding source shows why. At tt and 5 pF the hold carries 21 nA at
   0.725 V, where the fast path conducts, 1 nA at 0.730 V and -182 nA at
   0.735 V, where the discharge sets in. C1 therefore rests in a window of
   about 0.2 mV in which the slow pair alone balances, and Newton does not
   find it. The schematic happens to converge in it by gmin stepping.

   The bench now holds C1 with the same fixture as ``fast_loop`` (a source
   behind 1 Ohm and a coil, here 1 TH) and finds the level at which the
   hold carries no current. The hold steps down from 1.05 V in 25 mV sweeps
   until its current turns positive, and two finer sweeps then bracket the
   zero to 0.1 uV. The sweeps stop there because at ss_cold with 5 uA a
   hold below about 0.7 V, where the fast path carries the leakage, again
   had no operating point. The fixture then carries under 1.2 pA
   (printed as ``hold_pa``) against the 10 nA tail of the slow pair, and the
   coil is 6 TOhm at 1 Hz, the lowest swept frequency. The other channels
   are held by altering the copy capacitors, as in ``fast_loop``, because a
   reset would drop the hold level. At tt, 5 pF and no leakage the bench
   reads 67.60 and 89.73 degrees with the fixture and without it.

Baseline bench finds one hit with the node shunt
   ``signoff sim signoff/gyrstrip.toml baseline --corner ss_cold --at
   cdet=20p`` reported no figure, on the extracted core and on the
   schematics alike. The 1 TOhm node shunt drew about 0.57 pA through
   ``Vq`` from the strip, which is more than the 0.38 pA (a millionth of the
   hit current) at which the hit finder in ``tools/measure.py`` ends a
   pulse, so the two check hits merged into one that spanned the whole
   record. The configurations now carry a 10 TOhm shunt, which draws about
   0.06 pA. With both cells drawn and the lagged sink, the same run reads a
   shift of 0.037 mV, a settling time of 17.3 us and a check ratio of 0.996.
   The hit finder still takes a fixed floor, so a shunt of 1 TOhm or less
   must not come back.

Late handover at ss_cold after the lagged fast sink
   With the lagged fast sink the start-up at ss_cold with no leakage reads
   23.7 us, and the hit 20 us after the 10 us ramp reads 0.83 of a settled
   hit. A run of the same deck with the internal nodes saved shows where the
   time goes. For about 14 us after the ramp ``in`` charges through the
   feedback resistor from 0.26 V towards its operating level near 0.57 V,
   and ``pre`` sits at the top rail from about 6 to 13 us. The C1 discharge
   fires there and takes C1 from 0.06 V to 0.02 V. When ``pre`` comes down,
   about 15 us after the ramp, it stays 160 mV below VCON, where the fast
   pair conducts only a little. The C1 floor then lifts C1 at about 37 mV/us
   (0.74 uA), and C1 reaches its final 0.26 V only about 21 us after the
   ramp. The floor's target (the replica gate, 0.27 V) already lies above
   the final C1, so the climb is set by the floor's source MCO, which copies
   only part of the enable current while the pair sits at its edge.

   The attempts below were run with ``signoff sim signoff/gyrstrip.toml
   startup --corner ss_cold --at ileak=0 -j 2``, with no leakage. The figure
   for the 10 us ramp is followed by its check hit.

   ==========================================  ==============  ==============
   change                                      10 us ramp, us  1 us ramp, us
   ==========================================  ==============  ==============
   none (cell as kept)                         23.7 (0.83)     30.8
   replica XMGR at 200 nA instead of 40 nA     23.6 (0.83)     30.8
   source MCO 16 units instead of 8            21.0 (0.90)     29.3
   source MCO 32 units                         20.01 (0.94)    28.5
   source MCO 48 units                         20.01 (0.94)    28.4
   MCO 32 units, discharge limit 300 nA        20.01 (0.95)    28.0
   ==========================================  ==============  ==============

   A booster of three quarters of the sink (MNB of three units) left the C1
   climb unchanged in the run with internal nodes, because the fast pair
   carries little current at its edge. With a stronger floor source the
   check hit passes, but ``out`` is still more than 10 mV from its final
   level just before the hit, while ``pre`` rises out of the fast path's
   edge, so the row reads 20.01 us and stays missed. With 32 units C1
   already stands at 0.18 V at the end of the ramp, and the discharge takes
   it down to 0.04 V while ``pre`` is railed, so most of the climb is made
   twice. A discharge that stays off until the preamplifier has come up
   would save it, but a weaker discharge also slows the recovery from the
   C1 overshoot after a leakage step. The 32-unit source also costs other
   cases. At tt with no leakage the row reads 12.0 us instead of 8.5 us
   (18.7 us instead of 16.1 us after a 1 us ramp). At ss_cold with 5 uA the
   settled reference run comes out in a wrong state, so the check hits read
   -21.7 and -21.3 of its hit and the row reads 61.0 us, although the ramp
   record itself settles within about 18 us. The wait is set by the
   charge of ``in``, which the compensation cannot hasten because it only
   sinks current. The cell is kept as it was. A preamplifier that reaches
   its operating point sooner after the ramp is the next candidate, with
   the stronger floor source on top, whose off-current at ff_hot must then
   be checked against the slow pair's range.

   The fast start of the preamplifier's gate filters (note "Preamplifier
   bias late after the supply ramp at ss_cold") closed the case without the
   stronger floor source. With no leakage and a 10 us ramp ss_cold now
   settles in 11.2 us, and in 12.8 us after a 1 us ramp (``signoff sim
   signoff/gyrstrip.toml startup``, extracted core, slow release edge).

Wrong operating point at 5 uA on the extracted compensation
   With both core cells extracted, every startup case with 5 uA read a
   settled reference hit of about -1/1000 of a real hit (settling printed as
   61 us), and the linearity run at ss_cold with 5 uA read 23 %, in a CI run
   of commit 74759ea. Both start their 5 uA state from an operating point.
   At 5 uA C1 rests in a window of a fraction of a millivolt between the
   onset of the fast path and that of the C1 discharge (found while the
   loop bench was made to converge), and we take the wrong states for
   operating points that Newton found outside that window; the inner nodes
   of the failing runs were not read. The baseline bench, which reaches 5 uA by
   a transient from the 0 uA state, settled correctly on the same netlists
   (17.3 us and a check hit of 0.996 at ss_cold and 20 pF), and the loop and
   fast_loop benches hold C1 at its rest level with a coil fixture. Until the
   benches that start at 5 uA reach it the same way, the channel rows
   simulate the compensation from its schematic and the extracted
   preamplifier, and the case stands in the pending list. In the next CI run
   (commit 1655b67, schematic compensation, extracted preamplifier) the
   mismatch bench, whose offset run also starts at 5 uA from an operating
   point, passed only 11 of 40 samples at ss_cold, with offsets of 60 to
   87 mV in the other 29 and every gain in its window, and signoff noted an
   operating point found only by the transient fallback. The startup
   reference, the linearity run and the mismatch offset run now reach 5 uA
   by a leakage step, as the baseline bench does. The reading of the
   -1/1000 reference hits above was wrong, since those came from the hit
   finder (note "Railed reference hits with the extracted compensation"
   under Benches), while the false operating point is real and shows in the
   mismatch offset.

Blind after the leakage falls
   When the strip leakage falls from 5 uA to 0, MC3 keeps sinking 5 uA
   until C1 has come down, so ``in`` is pulled low and ``pre`` sits at the
   top rail. Hits only push ``pre`` down, so no fast path acts in this
   direction and only the C1 discharge moves C1, at the 500 nA that MDL
   allows. At ss_cold and 20 pF C1 must fall from 0.773 to 0.277 V (the
   rest levels that the loop bench finds at 5 uA and at none), which is
   about 9.9 pC. A probe run of the deck (inner nodes saved, ``ngspice -b``
   in a scratch folder) shows C1 falling at 26 mV/us, ``in`` held between
   0.36 and 0.57 V by MC3 against the feedback resistor and XMSU, and
   ``pre`` leaving the rail only 21 us after the fall.

   The ``leakage_fall`` bench covers the case. It steps the leakage from 0
   to 5 uA at 10 us with ``leak_step``, takes a settled hit at 38 us, lets
   the leakage fall with a 10 ns edge at 45 us and sends a check hit 20 us
   after the fall. The figures are those of the baseline bench, taken from
   the fall, so ``settle_us`` reads 21 when the check hit is more than 10 %
   off the settled one. The goal is 20 us at most at ss_cold, tt and
   ff_hot, with 5 and 20 pF.

   One attempt was made, and it is kept. MDL is four times wider, with its
   five fingers 4 um wide instead of 1 um, because the device row has only
   4 um to spare in the 580 um cell. The limit is nominally 2 uA, and the
   probe run reads 2.8 uA at ss_cold, since the wide fingers carry more per
   um than the 1 um fingers of the reference. MD stays 0.3/4 um, so its
   off-current into C1 is as before, and the trip point is unchanged, so
   the discharge stays off at rest. The table gives the figures of
   ``signoff sim signoff/gyrstrip.toml leakage_fall --corner CORNER --at
   cdet=CDET`` on the extracted core, with the check hit over the settled
   hit in parentheses.

   ===============  =========================  =========================
   corner, Cdet     MDL at 500 nA              MDL at 2 uA (kept)
   ===============  =========================  =========================
   ss_cold, 5 pF    21.0 us (0.848)            13.1 us (0.979)
   ss_cold, 20 pF   21.0 us (-0.003)           10.2 us (0.975)
   tt, 5 pF         18.6 us (0.963)            10.4 us (1.001)
   tt, 20 pF        19.6 us (0.970)            13.3 us (1.000)
   ff_hot, 5 pF     21.0 us (0.877)            5.9 us (0.993)
   ff_hot, 20 pF    21.0 us (0.818)            7.5 us (0.998)
   ===============  =========================  =========================

   The old cell met the figure at tt only because ``pre`` left the rail just
   before the check hit (18 us after the fall at 20 pF), and ``out`` then
   stood 42 mV from its settled level over the 2 us before the hit (printed
   as ``shift_mv``). With the kept cell ``pre`` leaves the rail 5 to 8 us
   after the fall, and the shift is 4.0 mV at ss_cold and 20 pF and below
   0.6 mV elsewhere.

   Note that the discharge now overshoots. ``pre`` leaves the rail only once
   ``in`` has charged back to its level, and at ss_cold and 20 pF the probe
   run shows C1 reaching its rest level 4.5 us after the fall, while ``pre``
   stays railed for another 3.5 us and C1 runs down to 0.02 V. ``pre`` then
   drops to 173 mV below VCON, where the fast path carries the feedback
   current and the C1 floor lifts C1 back. At the check hit C1 stands at
   0.262 V and ``pre`` 53 mV below VCON, and the hit reads 0.975 of a
   settled one. A
   limit near 1 uA would overshoot less and leave less margin in time, and
   it was not tried.

   The stronger discharge also shortens the recovery from the C1 overshoot
   after the 0 to 5 uA step. The other checks on the extracted core read as
   follows:

   * ``signoff run signoff/gyr_core.toml`` passes DRC, LVS, the planted
     fault and its rows (open-loop gain 69.7 dB, largest sink 17.4 uA).
   * ``baseline``: shifts of 0.11 mV at most, settling of 9.5 and 15.0 us at
     ss_cold (17.3 us before at 20 pF), 5.7 and 7.4 us at tt and 2.5 and
     2.4 us at ff_hot, at 5 and 20 pF.
   * ``loop`` at ss_cold with 5 and 20 pF, no leakage and 5 uA: the
     operating point is found in all four cases, the preamplifier margin
     reads 65.5 to 91.9 degrees and the compensation margin 75.0 to 89.2
     degrees.
   * ``fast_loop`` at ss_cold, 20 pF and 5 uA: 68.2 degrees.
   * ``mismatch`` at ss_cold: offset 9.7 mV without mismatch and 5.1 to
     12.3 mV in four samples (``--samples 4``), gains 41.0 to 53.5 mV/MIP.
     At ff_hot the offset without mismatch reads 45.9 mV, as before.
   * ``startup --corner ss_cold --at ramp=1u``: 12.8 us with no leakage
     and 14.1 us with 5 uA (16.3 us before). At tt with no leakage it reads
     9.5 us. Every startup case of the rows at ss_cold is met (0.9 to
     14.1 us), and after a 10 us ramp the three leakages read 11.2, 3.7 and
     10.7 us (13.1 us before with 5 uA).
   * ``pulse --corner tt``: 45.7 to 58.3 mV/MIP and 45.5 to 62.8 ns.

False pulse after a large hit
   A hit of 100 MIP on 1 uA of leakage at 10 pF left a second pulse of 4 to
   8 MIP about 2 us after it, and 1 MIP hits read wrong for 4.5 to 6.5 us.
   The ``large_hit`` bench covers the case. It steps the leakage in at
   1 us, takes a 1 MIP reference hit at 38 us, then sends five 100 MIP hits
   15 us apart. The first has no check hits and gives the false pulse, the
   largest rise of ``out`` above its level before the hit once ``out`` has
   first fallen back below that level. The other four carry three 1 MIP
   check hits each, 2 us apart, so that together they read delays of 0.5
   to 6 us in 0.5 us steps. A reading is ``out`` at the reference's peaking
   time after the check charge, less ``out`` before the big hit, and the
   recovery is the shortest delay from which every later reading lies
   within 5 % of the reference. The table gives the figures of ``signoff
   sim signoff/gyrstrip.toml large_hit --corner CORNER`` on the extracted
   core.

   ================================  ==========  ==========  ==========
   figure                            tt          ss_cold     ff_hot
   ================================  ==========  ==========  ==========
   false pulse, commit 84598a8       6.21 MIP    7.60 MIP    4.20 MIP
   recovery, commit 84598a8          6.0 us      6.5 us      4.5 us
   false pulse, commit 8fbf06c       0.042 MIP   0.078 MIP   0.087 MIP
   recovery, commit 8fbf06c          3.0 us      5.0 us      2.5 us
   false pulse, commit 220a47b       0.045 MIP   0.078 MIP   0.070 MIP
   recovery, commit 220a47b          3.0 us      4.5 us      6.5 us
   ================================  ==========  ==========  ==========

   The inner nodes of the bench at tt (the extracted deck rerun by
   ``ngspice -b`` with ``pre``, C1, ``x``, ``xl`` and ``z`` saved) showed
   the chain. The fast path took the charge within 0.3 us, but while ``x``
   stood near 0.39 V the booster drove C1 from 0.399 to 0.424 V. MC3 then
   sank about 0.4 uA too much, ``pre`` went to 1.13 V, the C1 discharge
   fired and took C1 down to 0.355 V, and ``pre`` fell into the fast path
   again. That fall is the false pulse, and the handover that follows is
   the dead time. The lagged three quarters of the fast sink played little
   part here, since ``xl`` rose only from 0.018 to 0.045 V during the hit.
   With the booster held off after 60 us in a scratch run at ss_cold the
   readings of the later big hits did not move in the fourth digit, and
   with no booster at all the false pulse fell to 0.38 MIP at tt, but the
   1 uA step was then still carried by the fast path at the reference hit
   (48.3 mV against 55.9 mV).

   The booster must still act during a leakage step, so it has to tell a
   hit, which engages the fast path for 0.3 to 0.8 us, from a step, which
   engages it for microseconds. Three ways were tried, with the figures at
   ss_cold (scratch runs of commit 84598a8 with the cell changed as
   described):

   1. MNB on ``xl`` instead of ``x``. The false pulse read 0.035, 0.075
      and 0.035 MIP and the recovery 3.0, 5.0 and 2.5 us at tt, ss_cold
      and ff_hot (extracted core). But ``xl`` lags by 3 us and the booster
      current is exponential in it, so after the 0 to 5 uA step the booster
      acted only about 10 us late, and ``baseline`` at ss_cold read 22.8 us
      at 20 pF and 16.0 us at 5 pF against 20 us.
   2. MNB on its own lag of ``x`` (1 MOhm into 0.5 or 1 pF). The false
      pulse read 0.084 and 0.086 MIP and the recovery 4.5 us, but the
      booster then ran on for the lag after ``x`` fell, C1 overshot to
      0.98 V against 0.94 V, and ``baseline`` at ss_cold and 20 pF read
      19.2 and 21.0 us with shifts of 4.8 and 3.7 mV (compensation from
      its schematic, preamplifier extracted).
   3. A 100 nA threshold on the booster mirror (a PMOS from ``pb`` into
      ``bp``) with MNB on ``xl``. The booster then stopped before the
      handover ended, and at the reference hit the 1 uA step was still on
      the fast path (51.8 mV at tt and 39.9 mV at ss_cold).

   The kept cell takes the current of MNB from ``x`` as before, but through
   MNBL below it, whose gate sees ``x`` through XRB (1 MOhm) and XCB (1 pF).
   The booster therefore waits about a microsecond after the fast path
   engages, and it stops as soon as ``x`` falls, because MNB is then the
   narrower of the two. XRB lies below the tracks to the right of ROFF,
   XCB to the right of CL, and MNBL next to MNBX. The cell grows from 580
   to 595 um.

   The first drawing had MNB equal to MND over an MNBL of 8 um. The drop
   across MNBL and the body effect of MNB then weakened the booster in the
   long tail of a handover, and the start-up with 5 uA at ss_cold read
   21.0 us after a 10 us ramp and 21 us after a 1 us ramp, with check hits
   of 0.889 and 0.838 of a settled hit (``signoff sim
   signoff/gyrstrip.toml startup --corner ss_cold``, commit ``8fbf06c``,
   extracted core). ``baseline`` at ss_cold and 20 pF read 18.5 us in the
   same cell. Scratch runs of that case (compensation from its schematic,
   10 us ramp) read a check hit of 0.906 with MNBL of 16 um, 0.922 with
   MNB of three units and 0.933 with both, against 0.929 for the cell of
   commit ``84598a8``. The kept cell has both (commit ``220a47b``). It
   costs the recovery at ff_hot, where the wider MNBL already conducts on
   the part of the lag that a big hit charges. C1 then rises by 3.3 mV,
   ``pre`` sits 40 to 60 mV above VCON for several microseconds, and every
   check hit up to 6 us reads 0.85 to 0.90 of the reference. MNB of three
   units over the 8 um MNBL, which read 0.922 in the start-up case above,
   or a longer lag are the next candidates there.

   The kept cell meets the other rows that it can move (``signoff sim
   signoff/gyrstrip.toml BENCH``, commit ``220a47b``, extracted core).
   ``baseline`` settles in 6.5 to 8.4 us at tt, 11.7 to 18.8 us at ss_cold
   and 2.5 to 3.9 us at ff_hot, with shifts of 4.0 mV at most.
   ``startup`` reads 2.9 to 9.4 us at tt, 3.8 to 16.7 us at ss_cold and 1.1
   to 6.8 us at ff_hot over every leakage and ramp of its rows.
   ``leakage_fall`` reads 5.9 to 13.3 us, ``fast_loop`` 64.0 to 76.6
   degrees and the compensation margin 74.9 to 97.9 degrees. At tt the
   linearity is 0.27 %, the ENC 897 e and 1119 e, the power 0.642 mW and
   the channel peak 54.6 mV, and ``signoff run signoff/gyr_core.toml``
   passes with a largest sink of 17.4 uA at ss_cold.

   The recovery row is still missed at ss_cold (4.5 us against 3 us). Two
   effects set it. The fast path lets go of ``pre`` 150 mV below VCON, and
   ``pre`` covers the rest with the Rf Cf constant, which the shaper turns
   into a dip of ``out`` (readings of 0.90 at tt and 0.77 at ss_cold
   2.5 us after the hit). At ss_cold ``pre`` then overshoots VCON by about 20 mV, and
   readings 3.5 to 4.5 us after the hit lie 4 to 6 % high. Current probes
   on C1 in a scratch run (compensation from its schematic) put about
   18 fC of that on the slow pair, which sees ``pre`` far below VCON for
   about 2 us. A fourth attempt held the slow pair's tail off while the
   fast pair carried most of its current and for about 2 us after (XMT3 in
   the tail, its gate on a 0.85 pF node pulled down by a copy of ``y``).
   C1 then rose 0.4 mV instead of 1.0 mV, but ``pre`` still overshot by
   11 mV and the readings at 3.5 and 4 us were 1.047 and 1.056 (4.5 us,
   compensation from its schematic), so the rest comes from the lagged sink
   (``xl`` stays near 0.06 V for several microseconds) and this was not
   kept. The row stands in the pending list. A lagged sink that lets go
   after a hit, or a preamplifier whose ``pre`` returns faster from the fast
   path's edge, are the next candidates. Note that a longer Rf Cf would
   stretch the dip of ``out`` in proportion.

Shaper and buffer
-----------------

Shaper node too low for the PMOS feedback device
   A shaper node of 0.66 V at ss_cold would need an input device near W/L of
   2000, because Vsg at W/L of 80 is already 0.53 V there. An NMOS in
   parallel with the PMOS feedback device cancels its curvature and carries
   the low-node corners instead.

Load cascode in triode
   The bottom device of the load had 0.23 V across it against 0.25 V of
   saturation voltage, so the load was only about 24 kOhm. Resizing the
   self-cascode (bottom 1/2 um, top 10/0.5 um) raised it to about 650 kOhm.

Load noise copied tenfold
   The load mirrors the ``ish`` diode ten times, noise included, which cost
   200 e. A 200 kHz RC filter on the bottom gate brought the shaper and buffer
   to 139 e. Filtering the cascode gate as well coupled ``sh`` onto the
   filtered node through Cgd and cut the peaking time from 49 to 43 ns, so
   that gate stays on the diode.

Feedback resistance spread of two to one
   With its gate on ``vss`` the PMOS feedback device's overdrive followed the
   shaper node, from 0.1 V at ss_cold to 0.55 V at ff_hot, and the feedback
   resistance moved from 480 to 238 kOhm. The PMOS gate now comes from a
   replica (a small copy of the input device at the same current density
   rebuilds the shaper level, and a diode copy of the feedback device hangs
   below it), held quiet during a pulse by a gate capacitor. At ss_cold the
   replica sink runs out of headroom and the gate stops near 0.05 V, so the
   NMOS with its gate on ``vdd`` carries that corner. The resistance now
   stays within 289 to 320 kOhm.

Compression at 4 MIP at ff_hot
   The input device ran short of source-drain voltage and 4 MIP compressed by
   2.4 %. A smaller input device (24/0.5 um) lowers the shaper node by 60 mV
   and brings the deviation to about 1.2 % at block level.

Gain above 70 mV/MIP at ff_hot and 5 pF
   Once the preamplifier got faster it delivered nearly the ideal step, and
   the chain read 71 mV/MIP. Cc went from 1.64 to 1.35 pF, with the load
   capacitor raised to keep the peaking time.

Peaking time drifting with temperature at the crossings
   The MOS feedback pair lost conductance with mobility when hot (3.34 uS at
   ss_cold, 2.43 uS at ss, 1.08 V, 70 C), and the input device's gm falls
   with temperature as well. The locked corners pair cold with ss and hot
   with ff, so the process hid both drifts there, but at the crossings the
   peaking time ran from 36.0 to 74.7 ns and missed at five of them. The
   feedback is now a 280 kOhm rppd resistor (170 ppm/K) and the load
   capacitor an NMOS gate rather than a MIM, which replaces the feedback
   pair and its replica. The misses fell to three, by 1 ns at most (see the
   table below). The feedback pair notes above describe the cell before
   this change.

   The change costs some gain and noise, because the poly resistor at bcs
   gives a shorter CR constant than the MOS pair did at ff_hot. At 10 pF
   the gain went from 54.3 to 51.0 mV/MIP at tt and from 54.9 to
   47.5 mV/MIP at ff_hot, and the ENC from 935 to 953 e at tt and from 1051
   to 1092 e at ff_hot (schematic, ``signoff sim signoff/gyrstrip.toml
   noise --corner CORNER --at cdet=10p``). The shaper's own share stays at
   142 e at tt.

   What is left is the poly and MIM spread in the CR constant (about
   20 % between wcs and bcs) on top of the preamplifier rise at 20 pF (34
   ns at ss_cold, 43 ns at ss, 1.08 V, 70 C). Together they need 28.8 ns
   against the 27 ns window, and no shaper resistance covers both ends.
   Interpolating the runs below in the feedback resistance, no mix of
   rppd, rhigh and the MOS pair brought both ends inside the window either.

   The attempts, each a copy of the cell run through the pulse bench of
   the crossing configuration (schematic, ``signoff sim -j 1 --out DIR
   benches/crossings/crossings.toml pulse --corner CORNER``):

   ==============================================  =======  ===============
   shaper                                          corners  peaking (ns)
   ==============================================  =======  ===============
   MOS pair with replica (before)                  12       36.0 to 74.7
   rppd 300 kOhm, MIM load 0.6 pF                  12       36.5 to 69.6
   rppd 250 kOhm, MIM load 0.6 pF                  12       35.0 to 66.3
   rppd 400 kOhm, MIM load 0.38 pF                 6        36.1 to 69.8
   rhigh 300 kOhm (-2300 ppm/K), MIM load          6        36.3 to 71.0
   rppd 300 kOhm, gate capacitor 7/7 um            7        37.6 to 67.0
   rppd 250 kOhm, gate capacitor 8.5/8.5 um        4        39.2 to 68.4
   rppd 280 kOhm, gate capacitor 7/7 um (kept)     12       37.0 to 65.8
   ==============================================  =======  ===============

   The shorter runs took ss_cold, ff_hot (and tt in the 7 corner runs) and
   the four crossings that held the extremes in every full run
   (ss_low_hot, ff_high_cold, ss_bcs_low_cold and ff_wcs_high_hot). The
   4 corner run took those crossings alone. The larger gate capacitor also
   lost gain (34.8 mV/MIP at ss, 1.08 V, 70 C and 20 pF).

   We also tried a load current that rises with temperature, as a what-if
   only, with a behavioural current source from ``sh`` to ``vss`` in a copy
   of the cell (never in the cell itself) and the same command. A current
   proportional to the absolute temperature gave 38.7 to 65.6 ns and one
   proportional to its square 40.0 to 64.4 ns (seven and six corners). A
   buildable source needs a resistor to set it (Delta Vgs over rppd), and
   its 10 % corner spread then slows exactly the wcs corners that are
   already slowest, so we did not add one. On top of the first what-if, a
   10 kOhm rppd in series with Cc, meant as a second passive pole, cut the
   gain to 31 to 48 mV/MIP and stretched the peaking time to 75 ns, so it
   was dropped as well.

   The hot end was closed later from the preamplifier side, whose rise at
   20 pF had been slowed by its cascodes (note "Peaking time under 38 ns
   at 5 pF when cold").

Buffer sink without headroom at ss_cold
   With the shaper node lower, ``out`` sat at 0.16 V against a saturation
   voltage of 0.15 V. A sink twice as wide at the same ratio keeps 0.126 V.

Buffer sink 23 % high at ff_hot
   The 2 um diode and sink sat at 0.2 V of gate voltage and copied poorly.
   Lengths of 4 um for both fixed it.

Chain gain near the bottom of its window
   The poly feedback resistor of the shaper and the lower-noise preamplifier
   sizes each took a few percent of gain at 20 pF, and together they left
   37.6 mV/MIP at ss_cold and 20 pF with the extracted preamplifier, against
   35. The planted fault with half of Cfs then read only 61 to 66 mV/MIP at
   5 pF and was no longer caught. Cc went from 1.35 to 1.56 pF, which gives
   41.8 to 58.5 mV/MIP over the three corners and 5 to 20 pF and costs about
   2 ns of peaking time (62.0 ns at tt and 20 pF). Figures from ``signoff sim
   signoff/gyrstrip.toml pulse --corner CORNER`` with the extracted
   preamplifier and the compensation schematic.

Undershoot of 12 % after every pulse
   A lone 1 MIP hit at tt and 10 pF peaked at 54.2 mV and then fell 6.6 mV
   (12.3 %) below its baseline 125 ns after the peak, 18.1 % at ff_hot, and
   a hit 300 ns after another read 6 % low. Two things add. The shaper's
   CR constant (26 ns) sat close to the pole of its own loop, so the closed
   loop rang with a quality factor near 0.73. Behind that, the Rf Cf decay
   of ``pre`` (0.5 to 0.8 us over the corners) reaches the shaper's
   differentiation as a slow tail of about 6 % of the peak. These figures
   come from copies of the pulse deck with an 8 us record and inner nodes
   saved, run at commit ``84598a8`` on the extracted core.

   A feedback resistor of 334 kOhm and a 0.3 pF load put the CR constant
   well above the loop's pole, which brings the quality factor to 0.60 (model
   fit at tt) and removes the ringing. Cc went from 1.56 to 1.42 pF to keep
   the gain centred. The pileup bench then reads 6.60 to 11.9 % of
   undershoot, and a hit 300 ns after another 6.20 to 7.68 % low, both over
   the three corners and 5 to 20 pF (``signoff sim signoff/gyrstrip.toml
   pileup`` at commit ``48c23b6``, extracted core, shaper schematic). Before
   the change the same bench read 8.11 to 18.1 % and 6.03 to 7.26 %. The
   slow tail is untouched, so the pair reading did not improve, and both
   rows of the project stay pending. The faster loop costs margin elsewhere:
   the peaking time at ss_cold and 5 pF went from 44.1 to 40.1 ns against
   38 ns, and the project's leakage-fall settling at ss_cold and 20 pF from
   10.2 to 17.7 us against 20 us, because Cc times the shaper's resistor
   grew by 9 % and ``out`` crosses its 10 mV band on a slow tail there
   (``pileup`` and ``leakage_fall`` benches at commits ``84598a8`` and
   ``48c23b6``).
   With 5 uA reached by a step, the pileup bench at tt and 10 pF read
   7.11 % and 6.34 % against 7.48 % and 6.35 % with no leakage.

   The first attempt ran on the project's benches with the cells changed on
   top of commit ``84598a8``, the other two in copies of the pulse deck with
   the extracted preamplifier's netlist edited by hand. The shaper is a
   schematic throughout.

   #. Pole-zero cancellation with its DC path blocked. An 838 kOhm rppd
      from ``g`` to a 15 pF MIM on ``pf`` in parallel with Cc (zero at
      0.55 us, blocking pole Rpz Cb at 12.6 us), the shaper with a 46 fF
      Cfs, 0.69 pF Cc and 822 kOhm, and a 1 pF MIM from ``rgate`` to
      ``vcon`` in the preamplifier, drawn in its layout (DRC, LVS and the
      core rows passed). The pileup bench read 0.82 to 1.00 % of undershoot
      and 0.20 to 1.25 % on the pair at tt. The baseline rows broke: 14.7
      and 23.7 mV of shift and 40 us of settling at tt, 18.3 and 15.5 mV and
      40 us at ss_cold (5 and 20 pF). Between 13 and 290 kHz the network
      passes every move of ``pre`` to ``out`` at about 0.73 of its size,
      and a 0 to 5 uA step takes ``pre`` from rail to rail for about 25 us
      at ss_cold and 20 pF before the slow loop hands over. Cancellation
      can only come back once the compensation settles ``pre`` within a
      few microseconds of a step (the review's RV5).
   #. The same, in a first sizing, left 1.9 % at tt and 10 pF without the
      ``rgate`` capacitor against 0.9 % with it. The feedback device's gate
      capacitance takes ``rgate`` along with about a third of each step of
      ``pre``, and the
      replica diode pulls it back within about 0.3 us with an overshoot at
      1 to 2 us, so Rf changes during the decay and no single zero follows
      it. Without cancellation the capacitor would only speed the decay.
   #. A 1 or 3 pF capacitor from ``rgate`` to ``fb`` instead, with the
      kept shaper's resistor and load, makes the feedback device look like
      its output conductance alone for the first microseconds and slows the
      decay: 3.5 and 2.6 %
      at tt and 10 pF. Up to about 300 kHz Rf then reads several times
      higher, where the compensation loop crosses over at 5 uA, and
      ``pre`` overshot by 3 mV 6 us after a hit even with no leakage. The
      loop bench was not run on it, and the loop separation row, which goes
      with the square of Rf, would not hold a larger Rf.

   A longer Rf Cf in the preamplifier was only estimated. Its undershoot
   shrinks as 1/(Rf Cf), but the loop separation row (5.37 at ss_cold)
   allows at most 16 % more Rf without a slower compensation loop.

Peaking time under its floor with the faster preamplifier
   With the shaper's 0.3 pF load and the preamplifier's decoupling on the
   cascode gate together, the pulse at ss_cold and 5 pF peaked after
   37.8 ns against the 38 ns floor (``pulse`` bench at ss_cold on commit
   ``ed93f1d``, extracted core). Each change alone had left about 2 ns,
   and both shorten the pulse. The load is now 6 by 6 um, about 0.43 pF,
   which gives 40.1 to 56.0 ns at ss_cold, 41.7 to 59.1 ns at tt and 42.9
   to 59.6 ns at ff_hot (``pulse`` at commit ``c26e28a``, extracted core).
   The slower RC raises the shaper's Q again, so the undershoot at tt grew
   from 7.2 to 8.2 % to 8.8 to 9.8 %, and at ff_hot to 13.4 to 14.2 %
   (``pileup`` at tt and ff_hot on the same commit). The rows
   ``undershoot`` and ``pileup_300ns`` were already pending, and the locked
   floor comes first.

Peaking time under 38 ns at 5 pF when cold
   A lone 1 MIP hit at 5 pF peaked after 34.0 ns at ff, 1.32 V, -20 C
   with bcs passives, and after 36.0 to 36.6 ns at tt and -20 C, against
   the 38 ns floor. At the same time a hit on every channel at 20 pF and
   70 C peaked after up to 69.6 ns (ff, 1.08 V, wcs passives) against
   65 ns. These come from the pulse grid (``signoff sim -j 7
   benches/crossings/pulse_grid.toml pulse`` on commit ``2515c89`` with
   the grid configuration added, extracted core). The locked corners never pair the cold end with typical
   or fast transistors and typical or bcs passives, and the pulse bench
   had only run with the other channels moving, which adds about 2 ns at
   5 pF and 3.5 ns at 20 pF.

   The grid's spread of 35.6 ns against the 27 ns window came from four
   parts. Cdet took 16 to 20 ns, temperature 7 to 9 ns, the passive
   corners 3.5 to 8.7 ns and the lone hit 2 to 3.5 ns. The transistor
   corner itself moved the pulse by under 1 ns, because the input device
   and the shaper device run near weak inversion, where gm depends on the
   current and the temperature far more than on the process.

   The 20 pF end is the preamplifier's rise, and most of that was its
   cascodes. XMNC (480/4 um) hung 1920 um2 of gate on ``fold``, a second
   pole in the loop, and the drains of XMNC and XML2 (600/2 um) were most
   of the capacitance on ``pre``. With a quarter of that drain width
   (XMNC 120/1 um, XML2 150/2 um) the open-loop gain at 10 MHz rose from
   39.7 to 49.0 dB at ff_hot (``preamp_gain`` deck with its AC sweep read
   at 10 MHz, schematic). Both cascodes now keep their W/L, so their
   headroom is unchanged, at 180/1.5 and 300/1 um. For a lone hit at tt,
   1.08 V, 70 C and 20 pF the 10 to 90 % rise of ``pre`` went from 35.5
   to 25.0 ns, and the
   spread over the corners of the attempts below from 35.6 to 24.2 ns. The
   shaper load then went from 6/6 to 8.45/8.45 um (about 0.85 pF), which
   moves the cold end up by 6.8 ns and the hot end by 8.2 ns. The
   open-loop gain fell from 69.7 to 67.3 dB at its worst corner (limit
   66 dB), because the NMOS cascode's intrinsic gain, now at a shorter
   channel, multiplies the low output resistance of the input device.

   The attempts, each a copy of the tree run through the pulse bench of
   the grid configuration at single corners (``signoff sim -j 1
   benches/crossings/pulse_grid.toml pulse --corner CORNER --at cdet=C
   --at copy_hold=H``, extracted core). The cold end is the lone hit at
   5 pF at ff, 1.32 V, -20 C with bcs passives, and the hot end the worst
   at 20 pF with every channel hit of tt, ss with wcs and ff with wcs
   passives at 1.08 V and 70 C, tt at 1.32 V and 70 C, and ff_hot.

   ==================================================  ========  ========
   change                                              cold end  hot end
   ==================================================  ========  ========
   none (commit ``2515c89``)                           34.0 ns   69.6 ns
   shaper current times T/300 K (what-if)              35.3 ns   68.2 ns
   shaper current times (T/300 K)^2 (what-if)          36.7 ns   67.0 ns
   every bias current times T/300 K (what-if)          36.3 ns   71.0 ns
   XMNC 120/1 um                                       33.2 ns   63.6 ns
   XMNC 120/1 um, XML2 150/2 um                        31.2 ns   53.6 ns
   XMNC 240/2 um, XML2 300/1 um                        32.1 ns   57.0 ns
   XMNC 180/1.5 um, XML2 300/1 um (kept)               31.9 ns   56.1 ns
   the same with the shaper load at 8.45/8.45 um       38.7 ns   64.3 ns
   ==================================================  ========  ========

   The what-ifs scaled the currents with a behavioural source beside the
   shaper's bias input, or with the bench's ``ibias``, in copies only. A
   temperature-proportional shaper current would narrow the spread by up
   to 5 ns, but a buildable one needs a resistor, and its 10 % corner then
   slows the wcs end and speeds the bcs end, which are the two ends of the
   window. Every bias current proportional to temperature lost gain when
   hot (32.1 mV/MIP at ss, 1.08 V, 70 C and 20 pF). XML2 at 150/2 um sat
   too close to triode in the 0.25 V between ``vdd`` and ``pre``, and the
   open-loop gain fell to 64.4 dB. With XMNC at 240/2 um and XML2 at
   300/1 um, a shaper resistor 20 % longer moved the cold end by 1.8 ns
   and the hot end by 2.7 ns, while a load of 7.5/7.5 instead of 6/6 um
   moved them by 4.1 and 4.5 to 4.9 ns. A larger Cfs barely
   moved the peaking time, because the shaper's own loop speeds up with it.

   The heavier load raises the shaper's Q from 0.64 to 0.74 at tt (model
   fits at commit ``2515c89`` and on the tree of ``ee26ac1``), so a little
   ringing adds to the Rf Cf undershoot. At 20 pF it
   went from 9.8 to 14.1 % at tt and from 14.2 to 20.3 % at ff_hot, and a
   hit 300 ns after another now reads 7.9 and 8.5 % low instead of 7.5 and
   7.9 % (``pileup`` at tt and ff_hot, commit ``2515c89`` against the tree
   of ``ee26ac1``, extracted core). Both rows were already pending. A
   lower Q with the same cold end, a 411 kOhm resistor with a 7.6/7.6 um
   load, read 17.1 % of undershoot but 10.1 % on the pair at ff_hot, and
   took the hot end to 64.8 ns, so it was not kept.

   On the whole grid the kept circuit reads 38.6 to 61.4 ns for a lone hit
   and 39.8 to 64.4 ns with every channel hit, with gain from 39.3 to
   62.0 mV/MIP (``make pulse-grid`` at commit ``ee26ac1``).

Half Cfs no longer caught
   With the 0.85 pF load, the planted fault that draws Cfs at half its
   width reads 52.3 to 66.4 mV/MIP and 45.9 to 59.1 ns over the three
   corners and 5 to 20 pF, inside both windows (CI run of commit
   ``ee26ac1``, extracted core). Halving Cfs doubles Cc/Cfs, but it also
   halves the CR constant and the feedback factor of the shaper's loop,
   whose Q then rises, so the peak grows by only about a quarter. The
   fault stays in as a listed miss in ``signoff/pending``. A second shaper
   fault, the load drawn ten times too wide, reads 26.1 to 27.6 mV/MIP and
   116 to 128 ns at tt and is caught by ``peaking_time``.

Bias bank
---------

Reference cascode in triode at ff_hot
   The first cut (2 um mirrors) read 1.4 % high at ff_hot, because the mirror
   and cascode drain voltages must fit inside the mirror's own gate voltage,
   only 0.27 V there. Mirrors of 6 um and cascodes of 2 um raised the gate
   voltage and brought the error to 0.8 %.

Benches
-------

Supply copies multiplied a resistor's noise
   The 1 Ohm resistor that turns the sensed pin current into the copies'
   control voltage made thermal noise, which the 127 copies injected into the
   shared rail. It was the largest noise source in the first ENC run (about
   half the output noise). The copy network is now noiseless.

Leakage shot noise off with temperature
   The first leakage model copied the thermal noise of a 1 kOhm resistor
   given ``temp=27``, scaled to 2qI. ngspice took that resistor to 327 K at
   every circuit temperature (``temp=0`` gives 300 K), so the shot noise read
   4 % high in current. A diode carrying the leakage current now makes the
   noise, which is 2qI at any temperature (0.1 % low in a check against
   sqrt(2qI) into 1 MOhm at -20, 27 and 70 C). Its 1 F loop capacitor must
   not be copied into the strip in a transient, where it turns numerical
   drift into amperes, so only the .noise run enables the copy.

Sweep stopping at 1 kHz
   ``ac dec 40 1 100M`` ended at 1 kHz instead of 100 MHz, because SPICE
   reads ``M`` as milli, and the compensation loop seemed never to cross
   unity. The decks use ``meg``.

Open-loop gain read as 51 dB
   The first gain bench of the drawn preamplifier kept the compensation in
   place and drove the wire from ``pre`` to ``fb``. At 100 Hz the
   compensation's integrator still had gain and held ``pre`` near VCON, so
   the injected source drove a current through the feedback network into
   ``pre`` and v(pre)/v(in) read 50.6 dB at tt instead of about 71 dB. A
   bench servo with a 30-year time constant now sinks the Rf current in
   place of the compensation. Its first sign was wrong and latched the
   amplifier with ``fold`` at the rail.

Noise split lost on the extracted preamplifier
   The noise bench groups the contributions by instance name. The extracted
   netlist names its devices X0, X1 and so on, one for each finger, so with
   the drawn preamplifier the input device falls into the preamplifier's
   share (831 of 896 e at tt and 10 pF) and ``enc_input_device_e`` is no
   longer printed. The split by device still comes from the schematic
   (``signoff sim signoff/gyrstrip.toml noise --corner tt --at cdet=10p
   --schematic``).

Small charges measured short
   The pulse finder cut each injected pulse at 5 % of the largest pulse in
   the record, so a 0.25 MIP pulse lost its edges and read 0.238 MIP, which
   showed as a false 0.18 % nonlinearity. Each pulse is now integrated out to
   where the current returns to zero.

Railed reference hits with the extracted compensation
   Once ``gyr_comp`` was simulated from its layout, every startup case with
   5 uA read its reference hit as about -1/1000 of a check hit, and the
   linearity run at ss_cold with 5 uA read 23 %. Two faults lay behind this.
   The charge probe carried a standing 0.84 pA (tt, 5 uA), above the floor at
   which the hit finder ends a pulse, so the reference pulse spread over the
   whole record. The finder now subtracts the median probe current. The
   operating point at 5 uA also converged to a state that is no equilibrium:
   at ss_cold ``pre`` sat 81 mV above VCON with C1 at 0.95 V and ``in`` at
   0.38 V, and a transient from there left it within about 20 us and ended
   10 mV below VCON. The startup reference, the linearity run and the offset
   run of the mismatch bench therefore start at no leakage and step the
   leakage in at 0.5 us, as the chip sees it, and measure 30 to 45 us later.
   At ss_cold the nominal offset then reads 9.5 mV and linearity with 5 uA
   0.19 % (``signoff sim signoff/gyrstrip.toml mismatch --corner ss_cold
   --samples 0`` and ``linearity --corner ss_cold``, extracted core).

CI over 30 minutes
   With the model benches and the leakage fall bench added, the clean-clone
   CI of commit ``1b6b524`` took 32 min 38 s, its spec check 28 min. The
   fits ran their long block transient with a 1 ns step ceiling (ngspice's
   default for ``tran 1n 10u``), ran the block bench twice, and the
   transistor runs waited for the fit, while the linearity and baseline
   decks held 1 and 2 ns ceilings over tens of microseconds without hits.
   The fits now take a 5 ns ceiling and the operating point alone first,
   the transistor runs go beside the fit, and the long decks take 5 to
   10 ns, where the hit finder interpolates the peak. Linearity at tt moved
   from 0.268 to 0.274 %. With a 10 ns ceiling the default truncation
   tolerance read the transistor peak of the model bench 1.2 % high, and
   ``trtol=1`` brings it within 0.02 % of a 5 ns ceiling. The CI of commit
   ``ef0be26`` took 21 min 48 s.

Strip return held at ground
   The sensor model's return port was called ``gnd``. ngspice takes a node
   of that name for ground even as a subcircuit port, so the strip stayed on
   node 0 wherever the deck connected it. The port is now ``back``, and the
   test board returns it to ``vdd_pre`` or ``vss`` at the board through
   ``strip_return_pre``.

Loop bench without an operating point at ff_hot and no leakage
   With the preamplifier's shorter cascodes, the loop bench at ff_hot,
   5 pF and no leakage ran into signoff's 30 minute limit (CI run of
   commit ``ee26ac1``). Its search for C1's rest level starts at 1.05 V
   and steps down in 25 mV sweeps, and with C1 held at 0.8 V against no
   leakage, which turns MC3 on against nothing, no operating point was
   found. Every later sweep then failed as well, each after a transient
   operating point. C1 rests below 0.3 V at every corner with no leakage,
   so the search now starts at 0.6 V there, and the same run reads 76.3
   and 97.7 degrees.

Model
-----

Every figure in these notes comes from ``signoff sim signoff/gyrstrip.toml
model --corner CORNER`` on the extracted core, in the commit where the note
was met.

Model 12 % high with a CR-RC shaper
   The first fit described the shaper as a CR and an RC stage and read
   61.8 mV against 55.0 mV at tt, peaking 10 ns early. The fit had put both
   constants at 28.8 ns, because the transistor shaper is a band-pass with
   a quality factor near 0.73 from its own loop through Cfs, which no two
   real poles can follow. The shaper is now a second-order band-pass, fitted
   together with the follower from ``pre`` to ``sh``, since the follower
   also loses 6 % into Cc within the pass band.

Preamplifier fitted over the wrong band
   A fit of Cf, Rf and the input capacitance over 30 kHz to 30 MHz put Cf
   at 266 fF, where the transimpedance in the shaper's pass band reads
   323 fF, because the MOS feedback resistor is distributed and looks
   larger at a few hundred kilohertz. Cf and the input capacitance are now
   fitted from 700 kHz to 30 MHz weighted by the shaper's pass band, with a
   second pole for the folding node, and Rf below 700 kHz.

Blocks on ideal supplies
   With the blocks on ideal supplies at no leakage the model read 7.9 %
   high at ss_cold, where the block bench alone read 51.8 mV against
   48.4 mV in the channel. The open-loop gain at ss_cold falls from about
   400 to 250 with the 10 mV that the 127 other channels drop on the
   shared rail. The blocks now sit on the test board with its supply
   network at 5 uA. A servo stiff enough to sink the 5 uA there lost the
   operating point at tt (``in`` at 22 V), so a plain source takes the
   leakage and the servo only the Rf current.

Pulse 2 % low at ff_hot
   At ff_hot the pair rests 26 mV below VCON, while the fit's servo held
   ``pre`` at VCON, and the block bench read 51.0 mV against 52.4 mV in the
   channel. The preamplifier is now fitted a second time with ``pre`` where
   the fitted pair rests, which put the model within 0.7 %.

Output beyond any rail after a leakage step
   The first model had no rails, so a 0 to 5 uA step took ``pre`` to
   -3.3 V and ``out`` to -3.5 V. ``pre`` now stays between rails read from a
   sweep of the strip current with the servo off (0.06 and 1.19 V at tt),
   the fast sink levels off at its measured 10 uA, and the shaper's swing
   is bounded. The model review (M2 and M3) found the remaining timing
   differences, which the model document lists.

Singular operating point
   Every model run warned of a singular matrix at the sink node, because
   its equation held only the time derivative of the C1 voltage. A 1 pA
   leak on that node keeps the matrix regular and moves ``pre`` by a few
   microvolts.

Fast sink fitted on the wrong slope at ss_cold
   With the booster's lag in the compensation, the model bench at ss_cold
   fitted no booster at all (kboost 0) and its model channel never
   settled, so ``model_agreement`` read 99.97 % (``model`` bench at ss_cold
   on commit ``70b98c4``, extracted core). The fit took the fast sink's
   slope from every point of its sweep between 1 uA and 0.6 of its largest
   current, and at ss_cold the sink falls back to 2.8 uA once ``pre`` nears
   ground and its follower turns off. That point put the edge 63 mV beyond
   VCON instead of 171 mV below it, and the booster, read 150 mV past the
   edge, then carried nothing. The fit now takes only the first rise of
   the sweep, and the same run reads 18.4 uS, an edge 171 mV below VCON, a
   booster of 0.50 and 0.79 % of peak error.

Model ENC off by up to 17 % with the faster preamplifier
   Once the preamplifier's cascodes were shortened, ``model_noise_agreement``
   read 13.8, 17.3 and 11.0 % at tt, ss_cold and ff_hot, the model 14 %
   high at 5 pF and 10 % low at 20 pF (CI run of commit ``ee26ac1``,
   extracted core). The fit took gm1 from one pole fitted to the open-loop
   gain from 200 kHz to 10 MHz, and the open-loop gain now falls slower
   than one pole above 1 MHz, so gm1 came out at 10.9 mS. The closed-loop
   fit at 10 pF then made up for it with 10.8 pF of input capacitance,
   which set the wrong slope of ENC against Cdet. gm1 is now fitted with
   Cin, Cf and the cascode pole to the closed-loop transimpedance at 5, 10
   and 20 pF, which gives 7.48 mS and 4.12 pF at tt, and the row reads
   1.8, 3.2 and 3.4 % (``model_noise`` at the three corners on the same
   tree, extracted core).
