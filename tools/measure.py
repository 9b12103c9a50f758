"""Measurements on the waveforms and sweeps that the gyrstrip benches write."""

import cmath
import math

ELECTRON = 1.602176634e-19
MIP_ELECTRONS = 24000
MIP_CHARGE = MIP_ELECTRONS * ELECTRON


class MeasureError(Exception):
    pass


# Tables written by ngspice's wrdata

def read_rows(path):
    """Header and numeric rows of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data rows")
    header, rows = lines[0], []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number}: {len(row)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in row])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    return header, rows


def read_table(path, columns):
    """The named real columns of a transient or noise record."""
    header, rows = read_rows(path)
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks columns {missing}; it has {header}")
    table = {}
    for name in columns:
        index = header.index(name)
        table[name] = [row[index] for row in rows]
        if any(math.isnan(value) or math.isinf(value) for value in table[name]):
            raise MeasureError(f"{path}: column {name} is not finite")
    return table


def read_complex_table(path, names):
    """Read an AC record: frequency, then per name its real and imaginary columns."""
    header, rows = read_rows(path)
    expected = [name.lower() for name in names for _ in (0, 1)]
    if [name.lower() for name in header[1:]] != expected:
        raise MeasureError(f"{path}: header {header} does not match {names} as complex pairs")
    frequency = [row[0] for row in rows]
    data = {name: [complex(row[1 + 2 * index], row[2 + 2 * index]) for row in rows]
            for index, name in enumerate(names)}
    return frequency, data


# Hits

def find_hits(time, current, threshold_fraction=0.05):
    """Split a charge-injection current into pulses.

    Returns (start, end, charge, centre) for each pulse, with the charge in
    coulombs and the centre as the current-weighted mean time.
    """
    if len(time) != len(current) or len(time) < 2:
        raise MeasureError("time and current must be equal lists of two or more points")
    # With the extracted compensation the probe carried a standing 0.84 pA
    # (startup bench, tt, 5 uA), above the floor at which a pulse ends. The
    # median sample is that level, since pulses fill a small share of a record.
    offset = sorted(current)[len(current) // 2]
    current = [value - offset for value in current]
    peak = max(abs(value) for value in current)
    if peak <= 0:
        raise MeasureError("no charge was injected")
    level = threshold_fraction * peak
    hits = []
    index = 0
    count = len(time)
    while index < count:
        if abs(current[index]) <= level:
            index += 1
            continue
        first = index
        while index < count and abs(current[index]) > level:
            index += 1
        last = min(index, count - 1)
        # widen to where the pulse leaves and regains zero, so its edges count
        floor = 1e-6 * peak
        while first > 0 and abs(current[first]) > floor:
            first -= 1
        while last < count - 1 and abs(current[last]) > floor:
            last += 1
        index = last + 1
        charge = 0.0
        moment = 0.0
        for step in range(first, last):
            width = time[step + 1] - time[step]
            mean = 0.5 * (current[step] + current[step + 1])
            charge += mean * width
            moment += mean * width * 0.5 * (time[step] + time[step + 1])
        if charge == 0:
            raise MeasureError(f"pulse at {time[first]:.3e} s carries no charge")
        hits.append((time[first], time[last], charge, moment / charge))
    return hits


def value_at(time, values, moment):
    """Linear interpolation of a waveform at one instant."""
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment:.3e} s lies outside the record {time[0]:.3e} to {time[-1]:.3e} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[low]
    share = (moment - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def pulse_response(time, vout, start, centre, window):
    """Amplitude above the baseline at the hit's start, and the time of the peak after the centre.

    The amplitude is signed: a positive pulse gives a positive value.
    """
    baseline = value_at(time, vout, start)
    best_index = None
    for index, moment in enumerate(time):
        if start <= moment <= start + window:
            if best_index is None or abs(vout[index] - baseline) > abs(vout[best_index] - baseline):
                best_index = index
    if best_index is None:
        raise MeasureError(f"no samples in the window after {start:.3e} s")
    # parabola through the three samples around the extreme
    peak_time = time[best_index]
    amplitude = vout[best_index] - baseline
    if 0 < best_index < len(time) - 1:
        t0, t1, t2 = time[best_index - 1: best_index + 2]
        v0, v1, v2 = vout[best_index - 1: best_index + 2]
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        if denominator != 0:
            a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
            b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
            if a != 0:
                vertex = -b / (2 * a)
                if t0 <= vertex <= t2:
                    peak_time = vertex
                    c = v1 - a * t1 * t1 - b * t1
                    amplitude = a * vertex * vertex + b * vertex + c - baseline
    return amplitude, peak_time - centre


# Supply steps

def step_edges(time, series, fraction=0.5):
    """Start and size of the one step in a source's voltage.

    The start is the first sample past `fraction` of the way from the first
    value to the last. Raises when the source never steps.
    """
    if len(time) != len(series) or len(time) < 2:
        raise MeasureError("time and series must be equal lists of two or more points")
    size = series[-1] - series[0]
    if size == 0:
        raise MeasureError("the source never steps")
    level = series[0] + fraction * size
    for moment, value in zip(time, series):
        if (value - level) * size >= 0:
            return moment, size
    raise MeasureError("the source never passes half its step")


def largest_excursion(time, values, start, end, before=300e-9, gap=20e-9):
    """Largest signed departure within [start, end] from the mean level ahead of `start`.

    The level is the mean from `before` to `gap` ahead of `start`, so that
    the edge itself stays out of it.
    """
    reference = mean_between(time, values, start - before, start - gap)
    worst = None
    for moment, value in zip(time, values):
        if start <= moment <= end and (worst is None or abs(value - reference) > abs(worst)):
            worst = value - reference
    if worst is None:
        raise MeasureError(f"no samples between {start:.3e} and {end:.3e} s")
    return worst


# Linearity

def linear_fit(xs, ys):
    if len(xs) != len(ys) or len(xs) < 3:
        raise MeasureError("a linear fit needs three or more equal-length points")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("all charges are equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def linearity_deviation(charges, amplitudes):
    """Worst deviation from a least-squares line, in % of the fitted value at the largest charge."""
    slope, offset = linear_fit(charges, amplitudes)
    top = max(charges)
    full_scale = slope * top + offset
    if full_scale == 0:
        raise MeasureError("the fitted value at the top charge is zero")
    worst = max(abs(y - (slope * x + offset)) for x, y in zip(charges, amplitudes))
    return 100.0 * worst / abs(full_scale)


# Settling

def settle_time(time, values, reference, band, start, excluded=()):
    """Time after `start` of the last sample farther than `band` from `reference`.

    Samples inside an excluded (from, to) window are not judged. Returns 0
    when no judged sample after `start` lies outside the band.
    """
    last = None
    judged = 0
    for moment, value in zip(time, values):
        if moment < start:
            continue
        if any(low <= moment <= high for low, high in excluded):
            continue
        judged += 1
        if abs(value - reference) > band:
            last = moment
    if judged == 0:
        raise MeasureError(f"no samples to judge after {start:.3e} s")
    return 0.0 if last is None else last - start


def mean_between(time, values, low, high):
    picked = [value for moment, value in zip(time, values) if low <= moment <= high]
    if not picked:
        raise MeasureError(f"no samples between {low:.3e} and {high:.3e} s")
    return sum(picked) / len(picked)


# Loop gain

def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain from Tian's two injections at one frequency.

    v1, i1: break-node voltage and probe current with the voltage injection,
    v2, i2: the same with the current injection.
    """
    inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if inner == 0:
        raise MeasureError("degenerate probe data")
    denominator = 1 - 1 / inner
    if denominator == 0:
        raise MeasureError("degenerate probe data")
    return -1 / denominator


def phase_margin(frequency, gain):
    """Phase margin in degrees at the lowest-margin unity crossing of a loop gain.

    The gain is complex. Its phase is read where the gain is largest below
    the crossing, taken there in (-270, 90] degrees (about 0 for a plain
    negative-feedback loop, -90 for an integrator, 180 for a positive one,
    which reads as -180), and followed continuously up to the crossing. A
    lag beyond 180 degrees gives a negative margin. Only crossings where the
    gain falls through unity are judged; raises when there is none.
    """
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise MeasureError("frequency and gain must be equal lists of two or more points")
    if any(value == 0 for value in gain):
        raise MeasureError("the loop gain is zero at some frequency")
    margins = []
    for index in range(1, len(gain)):
        before, after = abs(gain[index - 1]), abs(gain[index])
        if not before > 1 >= after:
            continue
        anchor = max(range(index), key=lambda k: abs(gain[k]))
        phase = math.degrees(cmath.phase(gain[anchor]))
        if phase > 90:
            phase -= 360
        for k in range(anchor + 1, index):
            phase += math.degrees(phase_wrap(cmath.phase(gain[k]) - cmath.phase(gain[k - 1])))
        share = math.log(before) / (math.log(before) - math.log(after))
        step = math.degrees(phase_wrap(cmath.phase(gain[index]) - cmath.phase(gain[index - 1])))
        margins.append(180.0 + phase + share * step)
    if not margins:
        raise MeasureError("the loop gain never falls through unity inside the sweep")
    return min(margins)


def phase_wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


# Noise

NOISE_GROUPS = (
    ("input_device", "xchannel.xcore.xpreamp.xm1."),
    ("preamp", "xchannel.xcore.xpreamp."),
    ("comp", "xchannel.xcore.xcomp."),
    ("shaper", "xchannel.xshaper."),
    ("buffer", "xchannel.xbuffer."),
    ("bias", "xchannel.xbias."),
    ("sensor", "xsensor."),
    ("leakage", "xleakage."),
)


def noise_contributions(lines):
    """Group the integrated output noise of ngspice's noise2 plot by block.

    `lines` are the `onoise_total_<device>[_<source>] = value` lines that
    `print all` writes there. A device's total is the entry that its source
    entries extend; the groups add in quadrature, and devices of the test
    board outside every group count as "board". Returns the total and a dict
    of rms voltages by group.
    """
    values = {}
    total = None
    for line in lines:
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        name = name.strip()
        if not name.startswith("onoise_total"):
            continue
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"unreadable noise line: {line.strip()}") from error
        if name == "onoise_total":
            total = value
        else:
            values[name[len("onoise_total_"):]] = value
    if total is None or not values:
        raise MeasureError("no onoise_total lines with device contributions")
    devices = [name for name in values if any(other.startswith(name + "_") for other in values)]
    power = {}
    for device in devices:
        path = device.split(".", 1)[1] if "." in device else device
        group = next((label for label, prefix in NOISE_GROUPS if path.startswith(prefix)), "board")
        power[group] = power.get(group, 0.0) + values[device] ** 2
    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > 0.02 * total:
        raise MeasureError(f"device contributions add to {summed:.4g} V, the total is {total:.4g} V")
    return total, {group: math.sqrt(value) for group, value in power.items()}


def enc_electrons(noise_rms, peak_per_mip):
    """Equivalent noise charge from the output rms noise and the 1 MIP peak."""
    if peak_per_mip <= 0:
        raise MeasureError("the 1 MIP peak must be positive")
    if noise_rms < 0:
        raise MeasureError("the rms noise cannot be negative")
    return noise_rms / peak_per_mip * MIP_ELECTRONS
