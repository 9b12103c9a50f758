"""Parameter fit of the gyrstrip model, and its agreement with the transistors.

Run by signoff as the command bench `model`, once per corner, and with
--loop as the bench `model_loop`, which stops after the fit. The blocks are
simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the model is given
their parameters, and the model and the transistor channel then see the
channel bench's stimulus (1 MIP on 5 uA at 10 pF). The fitted model card is
left in $SIGNOFF_DIR/model_card.spice for the records.
"""

import math
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from measure import MeasureError, read_complex_table, read_table  # noqa: E402
from post import single_hit, transient  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
OSDI = os.path.join(ROOT, "build", "model", "gyrstrip.osdi")
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

CDET = 10e-12
ILEAK = 5e-6
LOAD_CAPACITANCE = 1e-12

# The closed loop is also fitted at both ends of the Cdet range, which
# pins gm1 and Cin apart. At one Cdet they trade against each other, and
# the open-loop gain falls slower than one pole above 1 MHz, so the open
# loop alone does not give gm1.
CLOSED_CDETS = (5e-12, 20e-12)

# Preamplifier loaded by the shaper and the buffer, biased by the bank, on
# the test board with its supply network, 10 pF and 5 uA. A servo with a
# 30-year time constant takes the compensation's place and sinks the Rf
# current, so that nothing else moves below a few hertz. A plain source
# sinks the leakage, because a servo stiff enough for 5 uA lost the
# operating point at tt. The servo holds pre where the pair rests, since at
# ff_hot the 26 mV between that and VCON moved the pulse by 2 %.
# At ss_cold the open-loop gain falls steeply with the supply, which is why
# the blocks see the board and the 127 other channels here too.
CORE_DECK = """gyrstrip model fit, preamplifier and shaper
{header}
.param cdet={cdet} ileak={ileak}
{netlist}
.include {root}/benches/testbench.inc
.param sensor_cdet={{cdet}} leak_dc={{ileak}}

xpre in fb pre pf vcon vdd_pre vdd vss ipre_n ipre_p gyr_preamp
xshaper pf sh vdd vss ish gyr_shaper
xbuffer sh out vdd vss ibuf gyr_buffer
xbias ibias sha0 sha1 sha2 ipre_n ipre_p icomp ish ibuf vdd vss gyr_bias
Vcomp_bias icomp vss 0
Iq 0 qnode DC 0 AC 0
Iswing 0 xshaper.g DC 0
Ihits 0 qnode PWL(0 0 2u 0 2.001u {{qmip/10n}} 2.01u {{qmip/10n}} 2.011u 0
+ 7u 0 7.001u {{4*qmip/10n}} 7.01u {{4*qmip/10n}} 7.011u 0)

Bservo_target servo_target 0 V=v(vcon)+{offset}
Eservo servo_in 0 servo_target pre 1
Rservo servo_in servo 1G
Cservo servo 0 1
Gservo in 0 servo 0 100u
Isink_dc in 0 {{ileak}}

* the amplifier also rests in a latched state with fold at the rail
.nodeset v(in)={{vdd-0.42}} v(xpre.fold)=0.4

Vbreak pre fb DC 0 AC 1

.control
set wr_singlescale
set wr_vecnames
op
print v(in) v(pre) v(pf) v(vcon) v(sh) v(out) > core_op.txt
ac dec 20 10 1g
wrdata core_open.dat v(pre) v(in)
alter vbreak acmag=0
alter iq acmag=1
ac dec 20 10 1g
wrdata core_closed.dat v(pre) v(pf) v(sh) v(out)
* The strip's own noise stays out of the fit, because the model's users
* bring their strip.
alter @r.xsensor.r1[noisy]=0
alter @r.xsensor.r2[noisy]=0
alter @r.xsensor.r3[noisy]=0
alter @r.xsensor.r4[noisy]=0
alter @r.xsensor.r5[noisy]=0
noise v(pre) iq dec 20 1k 100meg
setplot previous
wrdata core_noise.dat onoise_spectrum
noise v(sh) iq dec 20 1k 100meg
setplot previous
wrdata core_noise_sh.dat onoise_spectrum
* 1 and 4 MIP for the compression at the peak
tran 1n 10u 0 5n
wrdata core_hits.dat v(out)
* static swing of shaper and buffer, driven through the shaper's feedback resistor
dc iswing 2u -2u -10n
wrdata core_swing.dat v(sh) v(out)
* output rails of the preamplifier, with the servo off
alter gservo gain=0
dc iq -1.5u 1.5u 20n
wrdata core_rails.dat v(pre)
.endc
.end
"""

# Compensation alone, with C1 and the pins held by sources
COMP_DECK = """gyrstrip model fit, compensation
{header}
{netlist}

Vvdd vdd 0 {{vdd}}
Vvcon vcon 0 {vcon}
Iicomp vdd icomp 1u
Vpre pre 0 DC {vcon} PWL(0 {vcon} 1u {vcon} 1.01u {step_low})
Visink isink 0 {vin}
Vc1 xcomp.c1 0 DC 0.4 AC 1

xcomp pre vcon isink vdd 0 icomp gyr_comp

.control
set wr_singlescale
set wr_vecnames
dc vpre {pair_low} {pair_high} 1m
wrdata comp_pair.dat i(vc1) i(visink)
ac lin 1 10k 10k
let c1_farad = real(abs(imag(i(vc1))) / (2 * pi * 10k))
print c1_farad > comp_c1.txt
alter vpre dc={vcon}
dc vc1 0 1.1 2m
wrdata comp_sink.dat i(visink) i(vc1)
alter vc1 dc=0
dc vpre {vcon} {fast_low} -5m
wrdata comp_fast.dat i(visink) i(vc1)
alter vc1 dc={boost_c1}
dc vpre {vcon} {fast_low} -5m
wrdata comp_boost.dat i(visink) i(vc1)
alter vc1 dc=0
tran 10n 31u
wrdata comp_lag.dat i(visink)
.endc
.end
"""

# The channel bench's stimulus (1 MIP on 5 uA at 10 pF), given to the model
# and to the transistors alike. Both start from their operating point at no
# leakage and take the 5 uA as a step, because the transistors' operating
# point at 5 uA is no equilibrium. The hit comes 60 us later, once pre has
# come back to its rest, which a hit 30 us after power-up did not wait for.
# With a 10 ns step ceiling the default truncation tolerance read the
# transistor peak 1.2 % high, and trtol=1 brings it within 0.02 % of a 5 ns
# ceiling at a quarter of the time of a 2 ns one.
HIT_TIME = 60e-6

MODEL_DECK = """gyrstrip model, 1 MIP on 5 uA at 10 pF
.temp {temp}
.options method=gear reltol=1e-4
.include {root}/benches/sensor.inc
.param qmip=3.8452e-15
{card}

xsensor in far 0 strip_sensor cdet={cdet}
Ileak 0 far PWL(0 0 0.5u 0 0.51u {ileak})
Vq qnode far 0
Iq 0 qnode PULSE(0 {{qmip/10n}} 60u 1n 1n 9n 1)
Nchannel in out 0 gyrstrip_fit

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vq) v(nchannel#pre)
option trtol=1
tran 1n 60.6u 0 10n
wrdata model.dat v(out) i(vq) v(nchannel#pre)
.endc
.end
"""

CHANNEL_DECK = """gyrstrip channel, 1 MIP on 5 uA at 10 pF
{header}
.param cdet={cdet} ileak={ileak}
{netlist}
.include {root}/cells/gyr_core.spice
.include {root}/cells/gyr_channel.spice
.include {root}/benches/testbench.inc
.param sensor_cdet={{cdet}} leak_step={{ileak}} leak_step_time=0.5u

xchannel in out vcon ibias sha0 sha1 sha2 vdd_pre vdd vss gyr_channel
Iq 0 qnode PULSE(0 {{qmip/10n}} 60u 1n 1n 9n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vq) v(xchannel.pre)
option trtol=1
tran 1n 60.6u 0 10n
wrdata channel.dat v(out) i(vq) v(xchannel.pre)
.endc
.end
"""


def settled_peak(folder, name, pre):
    """1 MIP peak of a record whose pre has stopped moving before the hit."""
    table = transient(folder, name, ("v(out)", "i(vq)", pre))
    time, level = numpy.array(table["time"]), numpy.array(table[pre])
    drift = abs(numpy.interp(HIT_TIME - 0.1e-6, time, level) - numpy.interp(HIT_TIME - 10e-6, time, level))
    if drift > 5e-3:
        raise MeasureError(f"{name}: pre still moves by {1e3 * drift:.3g} mV in the 10 us before the hit")
    return single_hit(table)[1], drift


class Corner:
    def __init__(self):
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.kelvin = self.temp + 273.15
        self.thermal = BOLTZMANN * self.kelvin / ELECTRON


class Run:
    """One ngspice run in a folder of its own, started at once and checked by finish()."""

    def __init__(self, folder, name, text, osdi=()):
        os.makedirs(folder, exist_ok=True)
        self.name = name
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
            kit = [os.path.join(KIT, "osdi", library)
                   for library in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
            for library in (*kit, *osdi):
                handle.write(f"osdi {library}\n")
        self.log = path[:-3] + ".log"
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", path], stdout=self.handle, stderr=subprocess.STDOUT,
                                        cwd=folder)

    def finish(self):
        code = self.process.wait()
        self.handle.close()
        with open(self.log) as handle:
            text = handle.read()
        trouble = [line for line in text.splitlines()
                   if re.search(r"error|failed|aborted", line, flags=re.IGNORECASE)
                   and not re.match(r"\s*(warning|note)\b", line, flags=re.IGNORECASE)]
        if code != 0 or trouble:
            raise MeasureError(f"ngspice failed on {self.name}, see {self.log}")


def run_ngspice(folder, name, text, osdi=()):
    Run(folder, name, text, osdi).finish()


def columns(path, names):
    table = read_table(path, names)
    return {name: numpy.array(values) for name, values in table.items()}


def printed(path, names):
    """Values that ngspice's print wrote as `name = value` lines."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
                if match:
                    values[match.group(1).lower()] = float(match.group(2))
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {missing}")
    return values


def complex_columns(path, names):
    frequency, data = read_complex_table(path, names)
    result = {name: numpy.array(values) for name, values in data.items()}
    result["frequency"] = numpy.array(frequency)
    return result


def at_frequency(frequency, values, target):
    index = int(numpy.argmin(abs(numpy.log(frequency / target))))
    return values[index]


def nelder_mead(cost, start, steps, iterations=600):
    points = [numpy.array(start, dtype=float)]
    for index, step in enumerate(steps):
        point = numpy.array(start, dtype=float)
        point[index] += step
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = numpy.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = numpy.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for index in range(1, len(points)):
                    points[index] = points[0] + 0.5 * (points[index] - points[0])
                    values[index] = cost(points[index])
    best = int(numpy.argmin(values))
    return points[best], values[best]


# Preamplifier

def model_preamp_response(frequency, parameters, cdet):
    """pre per unit current at the far end of the strip, per unit series current at pre and per unit
    current from pre into in, for the model's preamplifier on the five-section strip."""
    gm1, a0, cin, cf, rf, tau_fold = (parameters[key] for key in ("gm1", "a0", "cin", "cf", "rf", "tau_fold"))
    resistance = cdet * 2e12
    results = []
    for f in frequency:
        s = 2j * math.pi * f
        # nodes: in, n1, n2, n3, n4, far, pre
        y = numpy.zeros((7, 7), dtype=complex)
        for left in range(5):
            g = 1 / resistance
            y[left, left] += g
            y[left + 1, left + 1] += g
            y[left, left + 1] -= g
            y[left + 1, left] -= g
            y[left + 1, left + 1] += s * cdet / 5
        feedback = 1 / rf + s * cf
        y[0, 0] += s * cin + feedback
        y[0, 6] -= feedback
        y[6, 0] -= feedback
        y[6, 6] += feedback + gm1 / a0 + s * LOAD_CAPACITANCE
        y[6, 0] += gm1 / (1 + s * tau_fold)
        drives = numpy.zeros((7, 3), dtype=complex)
        drives[5, 0] = 1
        drives[6, 1] = 1
        drives[0, 2], drives[6, 2] = -1, 1
        solution = numpy.linalg.solve(y, drives)
        results.append(solution[6, :])
    return numpy.array(results)


def closed_name(cdet):
    return f"core_closed_{round(cdet * 1e12)}p.dat"


def fit_preamp(folder, corner):
    op = printed(os.path.join(folder, "core_op.txt"), ["v(in)", "v(pre)", "v(pf)", "v(vcon)", "v(sh)", "v(out)"])
    opened = complex_columns(os.path.join(folder, "core_open.dat"), ["v(pre)", "v(in)"])
    closed = complex_columns(os.path.join(folder, "core_closed.dat"), ["v(pre)", "v(pf)", "v(sh)", "v(out)"])
    frequency = closed["frequency"]
    transimpedance = {CDET: closed["v(pre)"]}
    for cdet in CLOSED_CDETS:
        other = complex_columns(os.path.join(folder, closed_name(cdet)), ["v(pre)"])
        if len(other["frequency"]) != len(frequency) or not numpy.allclose(other["frequency"], frequency):
            raise MeasureError(f"{closed_name(cdet)} was swept differently from core_closed.dat")
        transimpedance[cdet] = other["v(pre)"]

    # open-loop gain as one pole above the bias filters' doublet near 10 kHz
    gain = -opened["v(pre)"] / opened["v(in)"]
    band = (opened["frequency"] >= 200e3) & (opened["frequency"] <= 10e6)
    s = 2j * math.pi * opened["frequency"][band]

    def gain_cost(point):
        a0, pole = numpy.exp(point)
        return float(numpy.sum(abs(numpy.log(a0 / (1 + s / pole) / gain[band])) ** 2))

    point, _ = nelder_mead(gain_cost, [math.log(1000), math.log(2 * math.pi * 1e6)], [0.5, 0.5])
    a0, pole = (float(value) for value in numpy.exp(point))

    # gm1, Cf, the input capacitance and the cascode pole from the
    # closed-loop transimpedance in the shaper's pass band at 5, 10 and
    # 20 pF, and Rf below it at 10 pF, where the decay sets the undershoot
    chain = abs(closed["v(sh)"] / closed["v(pre)"])
    upper = (frequency >= 700e3) & (frequency <= 30e6)
    lower = (frequency >= 20e3) & (frequency <= 700e3)
    weight = chain[upper] / numpy.max(chain[upper])
    parameters = {"gm1": a0 * pole * LOAD_CAPACITANCE, "a0": a0, "cin": 5e-12, "cf": 300e-15,
                  "rf": abs(at_frequency(frequency, closed["v(pre)"], 100)), "tau_fold": 2e-9}

    upper_keys = ("cin", "cf", "tau_fold", "gm1")

    def upper_cost(point):
        trial = dict(parameters, **{key: math.exp(value) for key, value in zip(upper_keys, point)})
        total = 0.0
        for cdet, measured in transimpedance.items():
            model = model_preamp_response(frequency[upper], trial, cdet)[:, 0]
            total += float(numpy.sum(weight * abs(numpy.log(model / measured[upper])) ** 2))
        return total

    def lower_cost(point):
        trial = dict(parameters, rf=math.exp(point[0]))
        model = model_preamp_response(frequency[lower], trial, CDET)[:, 0]
        return float(numpy.sum(abs(numpy.log(model / closed["v(pre)"][lower])) ** 2))

    for _ in range(2):
        point, _ = nelder_mead(upper_cost, [math.log(parameters[key]) for key in upper_keys],
                               [0.5, 0.2, 0.5, 0.3], iterations=600)
        parameters.update({key: math.exp(value) for key, value in zip(upper_keys, point)})
        point, _ = nelder_mead(lower_cost, [math.log(parameters["rf"])], [0.2], iterations=100)
        parameters["rf"] = math.exp(point[0])
    parameters = {key: float(value) for key, value in parameters.items()}
    rf = parameters["rf"]

    parameters["vin0"] = op["v(in)"]
    parameters["vcon"] = op["v(vcon)"]
    parameters["gfollow"] = abs(at_frequency(frequency, closed["v(pf)"] / closed["v(pre)"], 1e6))
    parameters["vout0"] = op["v(out)"]
    parameters["gbuf"] = abs(at_frequency(frequency, closed["v(out)"] / closed["v(sh)"], 1e6))

    # Follower and shaper as one band-pass from pre to sh, -k s tau / (1 + s tau / q + (s tau)^2).
    # The follower loses 6 % of its gain into Cc in the pass band, so its
    # gain below the band is kept apart only to scale ksh.
    band = (frequency >= 100e3) & (frequency <= 50e6)
    shaper = (closed["v(sh)"] / closed["v(pre)"])[band]
    s = 2j * math.pi * frequency[band]

    def shaper_cost(point):
        k, tau, q = numpy.exp(point)
        model = -k * s * tau / (1 + s * tau / q + (s * tau) ** 2)
        return float(numpy.sum(abs(model - shaper) ** 2) / numpy.max(abs(shaper)) ** 2)

    point, _ = nelder_mead(shaper_cost, [math.log(13), math.log(30e-9), math.log(0.5)], [0.3, 0.3, 0.3])
    k, parameters["tau_sh"], parameters["q_sh"] = (float(value) for value in numpy.exp(point))
    parameters["ksh"] = k / parameters["gfollow"]

    # Static compression of shaper and buffer, as out = gbuf (x + a2 x^2 + a3 x^3)
    # for a shaper swing x that would be linear. It is fitted up to about
    # 5 MIP, where the pulse's peak is a quasi-static point.
    swing = columns(os.path.join(folder, "core_swing.dat"), ["i-sweep", "v(sh)", "v(out)"])
    current, out = swing["i-sweep"], swing["v(out)"]
    rest = int(numpy.argmin(abs(current)))
    if not 0 < rest < len(current) - 1:
        raise MeasureError("the swing sweep does not pass through zero")
    slope = (out[rest + 1] - out[rest - 1]) / (current[rest + 1] - current[rest - 1])
    linear = slope * (current - current[rest]) / parameters["gbuf"]
    excess = (out - out[rest]) / parameters["gbuf"] - linear
    used = (linear >= -0.06) & (linear <= 0.33)
    if numpy.max(linear[used]) < 0.3:
        raise MeasureError("the swing sweep does not reach 0.3 V at the shaper")
    basis = numpy.stack([linear[used] ** 2, linear[used] ** 3], axis=1)
    (a2, _a3), *_ = numpy.linalg.lstsq(basis, excess[used], rcond=None)
    parameters["sh_a2"] = float(a2)

    # the shaper's swing ends where the buffer's output stops following
    following = numpy.gradient(out, current) / slope > 0.2
    parameters["sh_low"] = float(numpy.min(linear[following]))
    parameters["sh_high"] = float(numpy.max(linear[following]))

    # The cubic term is set by the hits instead, since the pulse compresses
    # about twice as much at its peak as the static sweep shows.
    hits = columns(os.path.join(folder, "core_hits.dat"), ["time", "v(out)"])
    base = float(numpy.interp(1.9e-6, hits["time"], hits["v(out)"]))
    one = float(numpy.max(hits["v(out)"][(hits["time"] > 2e-6) & (hits["time"] < 2.5e-6)])) - base
    four = float(numpy.max(hits["v(out)"][(hits["time"] > 7e-6) & (hits["time"] < 7.5e-6)])) - base
    if not 0.02 < one < 0.1 or four < 2 * one:
        raise MeasureError(f"the 1 and 4 MIP hits read {one:.4g} and {four:.4g} V")
    ratio = four / (4 * one)
    swing = one / parameters["gbuf"]
    parameters["sh_a3"] = float((ratio - 1 + a2 * swing * (ratio - 4)) / (swing ** 2 * (16 - ratio)))

    # output rails of the preamplifier
    rails = columns(os.path.join(folder, "core_rails.dat"), ["i-sweep", "v(pre)"])
    parameters["pre_low"] = float(numpy.min(rails["v(pre)"]))
    parameters["pre_high"] = float(numpy.max(rails["v(pre)"]))
    if parameters["pre_high"] - parameters["pre_low"] < 0.6:
        raise MeasureError("the rail sweep does not take pre from rail to rail")

    # series noise at the input from the spectrum at pre, less the feedback resistor's share
    noise = read_table(os.path.join(folder, "core_noise.dat"), ["frequency", "onoise_spectrum"])
    noise_frequency = numpy.array(noise["frequency"])
    density = numpy.array(noise["onoise_spectrum"]) ** 2
    band = (noise_frequency >= 10e3) & (noise_frequency <= 30e6)
    response = model_preamp_response(noise_frequency[band], parameters, CDET)
    series = abs(response[:, 1]) ** 2 * parameters["gm1"] ** 2
    feedback = abs(response[:, 2]) ** 2 * 4 * BOLTZMANN * corner.kelvin / rf
    excess = density[band] - feedback
    basis = numpy.stack([series, series / noise_frequency[band]], axis=1) / density[band][:, None]
    solution, *_ = numpy.linalg.lstsq(basis, excess / density[band], rcond=None)
    parameters["sv_white"] = max(float(solution[0]), 0.0)
    parameters["kv_flicker"] = max(float(solution[1]), 0.0)

    # shaper noise referred to pre, from the spectrum at sh less what pre brings
    shaper_noise = read_table(os.path.join(folder, "core_noise_sh.dat"), ["frequency", "onoise_spectrum"])
    if shaper_noise["frequency"] != noise["frequency"]:
        raise MeasureError("the two noise runs were swept differently")
    chain = closed["v(sh)"] / closed["v(pre)"]
    gain = abs(numpy.interp(noise_frequency, frequency, chain.real) + 1j * numpy.interp(noise_frequency, frequency, chain.imag))
    own = numpy.array(shaper_noise["onoise_spectrum"]) ** 2 / gain ** 2 - density
    band = (noise_frequency >= 1e6) & (noise_frequency <= 20e6)
    parameters["sv_shaper"] = max(float(numpy.median(own[band])), 0.0)
    return parameters


# Compensation

def fit_comp(folder, corner, parameters):
    vcon = parameters["vcon"]
    pair = columns(os.path.join(folder, "comp_pair.dat"), ["v-sweep", "i(vc1)", "i(visink)"])
    offset = vcon - pair["v-sweep"]
    into_c1 = pair["i(vc1)"]

    # tanh of the slow pair, between the discharge and the fast edge
    used = (offset >= -0.06) & (offset <= 0.09)
    scale = numpy.max(abs(into_c1[used]))

    # The tail is kept within a few times the largest current seen, since at
    # ff_hot the pair stays nearly linear over the whole window.
    def tail(value):
        return scale * (0.5 + 2.5 / (1 + math.exp(-value)))

    def pair_cost(point):
        itail, gm, voff = tail(point[0]), math.exp(point[1]), point[2]
        model = itail * numpy.tanh(gm * (offset[used] + voff) / itail)
        return float(numpy.sum((model - into_c1[used]) ** 2) / scale ** 2)

    point, _ = nelder_mead(pair_cost, [0.0, math.log(scale / 0.05), 0.0], [0.5, 0.3, 0.01])
    itail, gm_pair, voff = tail(point[0]), math.exp(point[1]), float(point[2])
    parameters["gm_pair"] = gm_pair
    parameters["itail"] = itail
    parameters["voff"] = voff

    # discharge above vcon, from its quarter, half and three-quarter points
    above = offset <= -0.15
    if not numpy.any(above):
        raise MeasureError("the pair sweep does not reach 150 mV above vcon")
    idis = max(-float(numpy.mean(into_c1[above])) - itail, 0.0)
    parameters["idis"] = idis
    if idis > 0:
        rising = -into_c1 - itail
        lifted = -offset
        quarter, half, three = (float(numpy.interp(share * idis, rising, lifted)) for share in (0.25, 0.5, 0.75))
        parameters["vdis"] = half
        parameters["wdis"] = max((three - quarter) / 1.1, 1e-3)

    parameters["c1"] = printed(os.path.join(folder, "comp_c1.txt"), ["c1_farad"])["c1_farad"]

    # sink: gate voltage against ln of the current, with the degeneration
    sink = columns(os.path.join(folder, "comp_sink.dat"), ["v-sweep", "i(visink)", "i(vc1)"])
    current = -sink["i(visink)"]
    used = (current > 30e-9) & (current < 6e-6)
    if numpy.count_nonzero(used) < 10:
        raise MeasureError("the sink sweep reaches too few points between 30 nA and 6 uA")
    basis = numpy.stack([numpy.ones(numpy.count_nonzero(used)), current[used] - 1e-6,
                         corner.thermal * numpy.log(current[used] / 1e-6)], axis=1)
    (v3, r3, n3), *_ = numpy.linalg.lstsq(basis, sink["v-sweep"][used], rcond=None)
    parameters["v3"], parameters["r3"], parameters["n3"] = float(v3), float(max(r3, 0.0)), float(n3)

    # fast sink beyond its edge, with C1 at 0 V
    fast = columns(os.path.join(folder, "comp_fast.dat"), ["v-sweep", "i(visink)", "i(vc1)"])
    drive = vcon - fast["v-sweep"]
    current = -fast["i(visink)"]
    parameters["ifast_max"] = float(numpy.max(current))

    # Only the first rise counts. At ss_cold the sink falls back once pre
    # nears ground and its follower turns off, and those points lie inside
    # the same current range.
    rise = int(numpy.argmax(current >= 0.6 * parameters["ifast_max"]))
    used = (current > 1e-6) & (numpy.arange(len(current)) < rise)
    if numpy.count_nonzero(used) < 5:
        raise MeasureError("the fast sink sweep has too few points on its straight part")
    gfast, intercept = numpy.polyfit(drive[used], current[used], 1)
    parameters["gfast"] = float(gfast)
    parameters["vedge"] = float(-intercept / gfast)

    # booster onto C1, with C1 above the level where its floor acts
    boost = columns(os.path.join(folder, "comp_boost.dat"), ["v-sweep", "i(visink)", "i(vc1)"])
    drive = vcon - boost["v-sweep"]
    pick = int(numpy.argmin(abs(drive - (parameters["vedge"] + 0.15))))
    soft = drive[pick] - parameters["vedge"]
    extra = boost["i(vc1)"][pick] - itail
    parameters["kboost"] = float(max(extra / (gfast * soft), 0.0))

    # share and lag of the fast sink after a step below the edge at 1 us.
    # The lagged part follows the rectifier's gate through its low-pass, so
    # its current moves as the exponential of a lagged logarithm.
    lag = columns(os.path.join(folder, "comp_lag.dat"), ["time", "i(visink)"])
    time, current = lag["time"], -lag["i(visink)"]
    final = float(current[-1])
    if final <= 1e-7:
        raise MeasureError("the fast sink does not rise after the step")
    fdirect = min(max(float(numpy.interp(1.2e-6, time, current)) / final, 0.0), 1.0)
    after = time > 1.01e-6
    elapsed, measured = time[after] - 1.01e-6, current[after]

    def lag_cost(point):
        tau, floor = math.exp(point[0]), math.exp(point[1])
        lagged = final * (floor / final) ** numpy.exp(-elapsed / tau)
        model = fdirect * final + (1 - fdirect) * lagged
        return float(numpy.mean((model - measured) ** 2)) / final ** 2

    point, _ = nelder_mead(lag_cost, [math.log(3e-6), math.log(1e-9)], [0.5, 1.0], iterations=300)
    parameters["fdirect"] = fdirect
    parameters["tau_fast"], parameters["ifast_floor"] = math.exp(point[0]), math.exp(point[1])
    return parameters


def sink_gm(folder, current):
    """Transconductance of the transistor sink at a current, from the C1 sweep."""
    sink = columns(os.path.join(folder, "comp_sink.dat"), ["v-sweep", "i(visink)", "i(vc1)"])
    gate, flowing = sink["v-sweep"], -sink["i(visink)"]
    slope = numpy.gradient(flowing, gate)
    if not flowing[0] < current < flowing[-1]:
        raise MeasureError(f"the sink sweep does not reach {current:.3g} A")
    return float(numpy.interp(current, flowing, slope))


def loop_figures(parameters, folder):
    """Separation of the slow loop from the preamplifier at 5 uA, in the form that the
    project gates and in the form of the specification."""
    sink = ILEAK + (parameters["vcon"] - parameters["vin0"]) / parameters["rf"]
    gm3 = sink_gm(folder, sink)
    slow = parameters["c1"] / (parameters["gm_pair"] * gm3 * parameters["rf"])
    decay = parameters["rf"] * parameters["cf"]
    return {
        "gm3_5ua": gm3,
        "loop_separation": slow / decay,
        "pair_rule_ratio": (parameters["c1"] / gm3) / (2 * parameters["cf"] / parameters["gm_pair"]),
    }


def model_card(parameters):
    values = " ".join(f"{key}={value:.6g}" for key, value in sorted(parameters.items()))
    return f".model gyrstrip_fit gyrstrip {values}"


def core_op_deck(deck):
    """The block bench with its operating point alone, for the levels that the compensation bench needs."""
    head, rest = deck.split(".control", 1)
    return head + ".control\nop\nprint v(in) v(pre) v(pf) v(vcon) v(sh) v(out) > core_op.txt\n.endc\n.end\n"


def core_closed_deck(deck, cdet):
    """The block bench with its closed-loop AC run alone, for another Cdet."""
    head, rest = deck.split(".control", 1)
    return (head + ".control\nset wr_singlescale\nset wr_vecnames\nop\nalter vbreak acmag=0\nalter iq acmag=1\n"
            f"ac dec 20 10 1g\nwrdata {closed_name(cdet)} v(pre)\n.endc\n.end\n")


def fit(folder, header, netlist, corner):
    core = {"header": header, "netlist": netlist, "root": ROOT, "cdet": CDET, "ileak": ILEAK}
    run_ngspice(folder, "core_op.sp", core_op_deck(CORE_DECK.format(offset=0, **core)))
    op = printed(os.path.join(folder, "core_op.txt"), ["v(in)", "v(vcon)"])
    parameters = {"vcon": op["v(vcon)"], "vin0": op["v(in)"]}
    vcon, vin = parameters["vcon"], parameters["vin0"]
    run_ngspice(folder, "comp.sp", COMP_DECK.format(
        header=header, netlist=netlist, vcon=vcon, vin=vin, step_low=vcon - 0.3,
        pair_low=vcon - 0.12, pair_high=vcon + 0.2, fast_low=0.02, boost_c1=0.9))
    parameters = fit_comp(folder, corner, parameters)

    # the preamplifier, with pre where the pair holds it
    run_ngspice(folder, "core.sp", CORE_DECK.format(offset=parameters["voff"], **core))
    for cdet in CLOSED_CDETS:
        run_ngspice(folder, f"core_{round(cdet * 1e12)}p.sp",
                    core_closed_deck(CORE_DECK.format(offset=parameters["voff"], **dict(core, cdet=cdet)), cdet))
    parameters.update(fit_preamp(folder, corner))
    parameters["cl"] = LOAD_CAPACITANCE
    return parameters


def model_peak(folder, parameters, corner):
    card = model_card(parameters)
    with open(os.path.join(folder, "model_card.spice"), "w") as handle:
        handle.write(f"* gyrstrip model card fitted at {corner.name}, written by model/fit.py\n{card}\n")
    run_ngspice(folder, "model.sp", MODEL_DECK.format(temp=corner.temp, root=ROOT, card=card, cdet=CDET, ileak=ILEAK),
                osdi=[OSDI])
    return settled_peak(folder, "model.dat", "v(nchannel#pre)")


def start_transistors(folder, header, netlist):
    return Run(folder, "channel.sp", CHANNEL_DECK.format(header=header, netlist=netlist, root=ROOT, cdet=CDET,
                                                       ileak=ILEAK))


def transistor_peak(folder, run):
    run.finish()
    return settled_peak(folder, "channel.dat", "v(xchannel.pre)")


def signoff_inputs():
    """Run folder, header and netlist that signoff hands a command bench, and the compiled model."""
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    if not os.path.exists(OSDI):
        raise MeasureError(f"{OSDI} is missing; make model builds it")
    return folder, header, netlist


def main(arguments):
    loop_only = arguments == ["--loop"]
    if arguments and not loop_only:
        print("usage: fit.py [--loop]", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = signoff_inputs()
        corner = Corner()

        # The transistor channel needs nothing from the fit, so it runs
        # beside it, in a folder of its own.
        channel_folder = os.path.join(folder, "channel")
        channel = None if loop_only else start_transistors(channel_folder, header, netlist)
        parameters = fit(folder, header, netlist, corner)
        figures = loop_figures(parameters, folder)
        if not loop_only:
            model, model_drift = model_peak(folder, parameters, corner)
            transistors, transistor_drift = transistor_peak(channel_folder, channel)
    except (MeasureError, OSError, KeyError, ValueError, IndexError, numpy.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for key, value in sorted(parameters.items()):
        print(f"fit_{key} = {value:.6g}")
    for key, value in figures.items():
        print(f"{key} = {value:.5g}")
    if loop_only:
        return 0
    print(f"model_peak_mv = {1e3 * model:.5g}")
    print(f"transistor_peak_mv = {1e3 * transistors:.5g}")
    print(f"model_pre_drift_mv = {1e3 * model_drift:.3g}")
    print(f"transistor_pre_drift_mv = {1e3 * transistor_drift:.3g}")
    print(f"peak_error_pct = {100 * abs(model - transistors) / transistors:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
