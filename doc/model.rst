Behavioural model
=================

``model/gyrstrip.va`` describes one channel from the strip input to the hold
node in seven state equations. A user simulates it in place of the transistor
channel, for example 128 of them on a strip sensor, and the project runs its
long records on it (see the records). OpenVAF compiles it (``make model``
writes ``build/model/gyrstrip.osdi``), and ngspice loads it with ``osdi`` in
``.spiceinit``::

    Nchannel in out 0 gyrstrip_fit
    .model gyrstrip_fit gyrstrip a0=768 c1=20.1p cf=302f ...

The model has three terminals: ``in`` (the strip, into which the charge and
the leakage flow), ``out`` (the hold node) and ``vss``. The board, the bias
bank and the supplies are not modelled, so the model holds the operating
point of the corner it was fitted at. Every parameter comes from the
parameter fit at one corner, which writes the card above.

The example values in this document (such as the 10 uA at which the fast
sink levels off) come from the fit at tt in the CI run of commit
``ef0be26``, on the extracted core, unless a paragraph names another run.
The shaper's quality factor comes from the fits of ``make records`` at
commit ``ec184a7``, with the shaper's present load, also on the extracted
core.

Equations
---------

The preamplifier is a transconductor with one pole at the folding node and
one at its output. Its input node collects the strip current
:math:`I_{strip}`, the feedback network and the two sinks of the
compensation:

.. math::

   C_{in}\,\dot V_{in} + C_f\,(\dot V_{in} - \dot V_{pre}) + \frac{V_{in} - V_{pre}}{R_f} + I_3 + I_{fast} = I_{strip}

   \tau_{fold}\,\dot x + x = V_{in} - V_{in0}

   C_L\,\dot V_{pre} + g_{m1}\,x + \frac{g_{m1}}{A_0}\,(V_{pre} - V_{CON}) = C_f\,(\dot V_{in} - \dot V_{pre}) + \frac{V_{in} - V_{pre}}{R_f}

:math:`C_L` is fixed at 1 pF and only scales :math:`g_{m1}`, since the fit
gives the gain-bandwidth product :math:`g_{m1}/C_L`. ``pre`` stays between
its rails :math:`V_{low}` and :math:`V_{high}`, where a conductance of
:math:`100\,g_{m1}` takes over beyond a knee of 10 mV, so a leakage step
parks ``pre`` on its low rail and moves ``in`` instead, as the circuit does.

The compensation integrates the slow pair's current on C1. Its state is the
logarithm of the sink current :math:`u = \ln(I_3 / 1\,\mu A)`, because the
sink's gate voltage is an explicit function of its current, a degenerated
device in weak and moderate inversion:

.. math::

   V_{C1}(I_3) = V_3 + R_3\,(I_3 - 1\,\mu A) + n_3 U_T \ln\frac{I_3}{1\,\mu A}

   C_1\,\frac{d V_{C1}(I_3)}{dt} = I_{pair} + I_{boost} - I_{dis}

   I_{pair} = I_{tail} \tanh\frac{G_{m1}\,(V_{CON} + V_{off} - V_{pre})}{I_{tail}}

The fast path conducts beyond its edge :math:`V_{edge}` below VCON, with a
smooth knee of width :math:`w`, and its current levels off at
:math:`I_{fast,max}` (about 10 uA at tt). Three quarters of the circuit's
sink see the rectifier's gate through a low-pass, so their current follows
the exponential of a lagged logarithm. It rises late and then fast after a
step, from a floor of a few nanoamperes. A share :math:`f_{direct}` acts at once and
the rest through the lag of the rectifier's low-pass. The booster feeds C1
with a share of the unlagged drive, and the discharge takes C1 down once
``pre`` sits :math:`V_{dis}` above VCON:

.. math::

   s = w \ln\left(1 + e^{(V_{CON} - V_{pre} - V_{edge})/w}\right)

   I_{lim} = \frac{g_{fast}\,s}{\left(1 + (g_{fast}\,s / I_{fast,max})^4\right)^{1/4}}

   \tau_{fast}\,\dot\ell + \ell = \ln\frac{I_{lim} + I_{floor}}{1\,\mu A}

   I_{fast} = f_{direct}\,I_{lim} + (1 - f_{direct})\,e^{\ell}\,1\,\mu A, \qquad I_{boost} = k_{boost}\,I_{lim}

   I_{dis} = \tfrac12 I_{dis,max} \left(1 + \tanh\frac{V_{pre} - V_{CON} - V_{dis}}{w_{dis}}\right)

The follower and the shaper form one band-pass from ``pre`` to the shaper
output :math:`y`, with the rate :math:`r = \tau_{sh}\,\dot y` as its second
state and the shaper's own noise :math:`v_{sh}` added to ``pre`` at its input. With :math:`Q = 0.5` this is the CR-RC shaper with equal constants.
The transistor shaper fits :math:`Q` of 0.67 to 0.81 (0.742 at tt), because
its amplifier closes its own loop through Cfs. The output follower adds the static compression of
shaper and buffer:

.. math::

   \tau_{sh}\,\dot y = r, \qquad \tau_{sh}\,\frac{d}{dt}\left(r + k_{sh} g_f (V_{pre} + v_{sh})\right) = -y - \frac{r}{Q}

   V_{out} = V_{out0} + g_{buf}\,(y_s + a_2 y_s^2 + a_3 y_s^3)

where :math:`y_s` is :math:`y` held between the shaper's swing limits
:math:`y_{low}` and :math:`y_{high}` with a 10 mV knee.

The preamplifier's decay through :math:`R_f C_f` reaches the shaper's
differentiation, which gives the undershoot after each pulse. No pole-zero
cancellation is present in the circuit, so none is in the model.

Noise
-----

Every source is written out, since a contribution such as ``V/r`` in
Verilog-A makes no noise of its own:

.. list-table::
   :header-rows: 1

   * - source
     - density
     - where
   * - series, white and 1/f
     - :math:`S_w + K_f/f` (V²/Hz), as :math:`g_{m1}^2` times that at ``pre``
     - input device, its loads and the stages behind it, referred to the input
   * - feedback resistor
     - :math:`4kT/R_f`
     - between ``in`` and ``pre``
   * - sink MC3
     - :math:`\frac{2qI_3}{(1+g_w R_3)^2} + \frac{4kT}{R_3}\left(\frac{g_w R_3}{1+g_w R_3}\right)^2`, :math:`g_w = I_3/(n_3 U_T)`
     - at ``in``
   * - shaper
     - :math:`S_{sh}`, white
     - added to ``pre`` at the shaper's input
   * - leakage and strip
     - :math:`2qI_{leak}` and the strip's resistors
     - from the sensor model of the bench, not from the model

The noise of the compensation's pair is not written out. It is part of
:math:`S_w` as far as it reaches ``pre`` in the fit's block bench.

Parameter fit
-------------

``model/fit.py`` runs as the command bench ``model`` at each corner. It
simulates the blocks through the kit's models, with the core extracted from
its layout, and reads the parameters from two block benches:

.. list-table::
   :header-rows: 1

   * - parameters
     - block bench
     - how
   * - :math:`A_0`
     - preamplifier, shaper, buffer and bias bank on the test board (supply
       network and 127 other channels), 10 pF and 5 uA, a servo in place of
       the compensation, the feedback wire broken by a 1 V AC source
     - one pole fitted to the open-loop gain from 200 kHz to 10 MHz, whose
       gain-bandwidth also starts the next fit
   * - :math:`g_{m1}/C_L`, :math:`C_{in}`, :math:`C_f`, :math:`\tau_{fold}`, :math:`R_f`
     - the same board, a 1 A AC current at the far end of the strip, at 5,
       10 and 20 pF
     - the transimpedance to ``pre``, from 700 kHz to 30 MHz weighted by the
       shaper's pass band at the three Cdet for the first four, and from 20
       to 700 kHz at 10 pF for :math:`R_f`, twice in turn. At one Cdet,
       :math:`g_{m1}` and :math:`C_{in}` trade against each other, and the
       open-loop gain falls slower than one pole above 1 MHz
   * - :math:`g_f`, :math:`k_{sh}`, :math:`\tau_{sh}`, :math:`Q`, :math:`g_{buf}`
     - the same run
     - the band-pass fitted to ``sh`` over ``pre`` from 100 kHz to 50 MHz,
       and the buffer's gain at 1 MHz
   * - :math:`V_{low}`, :math:`V_{high}`
     - the same board with the servo off, a DC current of -1.5 to 1.5 uA
       into the strip
     - the lowest and highest ``pre``
   * - :math:`a_2`, :math:`y_{low}`, :math:`y_{high}`
     - the same board, a DC current into the shaper's input node
     - out against the linear swing, up to 0.33 V at the shaper (about
       5 MIP), and the swing over which out still follows at a fifth of its
       small-signal slope
   * - :math:`a_3`
     - the same board, hits of 1 and 4 MIP
     - the ratio of the two peaks, since the pulse compresses about twice
       as much at its peak as the static sweep shows
   * - :math:`S_w`, :math:`K_f`, :math:`S_{sh}`
     - the same board, ``.noise`` at ``pre`` and at ``sh`` with the strip's
       resistors silent
     - least squares from 10 kHz to 30 MHz at ``pre``, less the feedback
       resistor's share, and the median from 1 to 20 MHz of the noise at
       ``sh`` referred to ``pre``, less that at ``pre``
   * - :math:`I_{tail}`, :math:`G_{m1}`, :math:`V_{off}`, :math:`I_{dis,max}`, :math:`V_{dis}`, :math:`w_{dis}`
     - compensation alone, C1 held by a source, ``pre`` swept through VCON
     - tanh fitted from 60 mV above to 90 mV below VCON, the discharge from
       the current 150 mV above
   * - :math:`C_1`
     - the same, 10 kHz AC on C1
     - the capacitance seen at C1
   * - :math:`V_3`, :math:`R_3`, :math:`n_3`
     - the same, C1 swept with ``pre`` at VCON
     - least squares of the gate voltage from 30 nA to 6 uA
   * - :math:`g_{fast}`, :math:`V_{edge}`, :math:`I_{fast,max}`, :math:`k_{boost}`
     - the same, ``pre`` swept down to 20 mV with C1 at 0 V and at 0.9 V
     - the largest sink current, a line through the sink current from 1 uA
       to 60 % of it, and the current into C1 150 mV beyond the edge
   * - :math:`f_{direct}`, :math:`\tau_{fast}`, :math:`I_{floor}`
     - the same, ``pre`` stepped 0.3 V below VCON
     - the share of the sink current 0.2 us after the step, and the lag
       fitted to the current over the next 30 us

The preamplifier is fitted twice, the second time with the servo holding
``pre`` where the fitted pair rests, because at ff_hot the 26 mV between
that and VCON moved the pulse by 2 %.

The bench then gives the model and the transistor channel the channel
bench's stimulus (1 MIP on 5 uA at 10 pF). Both start from their operating
point at no leakage, take the 5 uA as a step at 0.5 us and see the hit at
60 us. The bench fails if ``pre`` still moves by more than 5 mV in the
10 us before the hit, and prints both peaks and ``peak_error_pct``, which
the row ``model_agreement`` holds to 3 %. It also prints ``loop_separation``, the
slow loop's time constant :math:`C_1/(G_{m1} g_{m3} R_f)` over
:math:`R_f C_f` at 5 uA, held to at least 4 by the project's own row, and
``pair_rule_ratio``, :math:`C_1/g_{m3}` over :math:`2 C_f/G_{m1}`, for the
datasheet. Both take :math:`g_{m3}` as the slope of the transistor sink
sweep at 5 uA plus the Rf current. The bench ``model_loop`` runs the same
fit alone and feeds the row, so that the planted fault on C1 reruns no
transistor channel. A third bench, ``model_noise``, fits the model again
and compares its ENC with the transistors' at 5, 10 and 20 pF with 0 and
1 uA.

Limits of the model
-------------------

The model holds one corner's operating point and has no supply, bias or
power-up. It has no start-up device, so its power-up and any state with
``pre`` far above VCON other than the discharge are not described. The sink
is fitted from 30 nA to 6 uA. The fast path and the discharge are static
curves, and the booster's cascode, its 1 us lag, the C1 floor and the
rectifier's threshold are left out, so the model's booster follows the fast
sink at once and a large hit in the model moves C1 more than in the
transistors. A 0 to 5 uA step therefore runs through the
transistors' sequence (low rail, C1 overshoot, high rail, handover) with
other timing: at tt and 20 pF the model holds the low rail for about 4 us
against 2.8 us and the high rail for about 7 us against 4 us, and 20 us
after the step ``pre`` is about 80 mV further from VCON than in the
transistors. These figures come from the model fitted at tt on the
baseline bench's stimulus, beside that bench's deck of the CI run of
commit ``8b184bb`` run again with ``pre``, ``in`` and C1 saved (extracted
core), both outside CI. The undershoot was deeper in the model than in the
transistors at commit ``48c23b6``, with the shaper's earlier 0.3 pF load.
On the model bench's stimulus (tt, 10 pF, 5 uA) the model fell 11.0 % of
its peak below the baseline 195 ns after the hit, against 7.3 % at 215 ns
for the transistors. This comparison was not run again with the present
load. The fitted decay is one exponential
(:math:`R_f C_f` = 0.58 us), while in the transistors the feedback device's
gate follows about a third of each step of ``pre`` for the first few
hundred nanoseconds, which slows the start of the decay. The pile-up record
therefore reads the loss after a hit high. The compression is a cubic set at 1 and
4 MIP, so a record beyond 4 MIP extrapolates.
