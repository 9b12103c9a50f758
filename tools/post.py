"""Figures of the gyrstrip benches, from the records that each deck writes.

Run as `python3 tools/post.py BENCH [FOLDER]`; FOLDER defaults to
$SIGNOFF_DIR. Prints `name = number` lines and exits non-zero when a
record is missing or unreadable.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (  # noqa: E402
    MIP_CHARGE,
    MeasureError,
    enc_electrons,
    noise_contributions,
    find_hits,
    largest_excursion,
    linearity_deviation,
    mean_between,
    phase_margin,
    pulse_response,
    read_complex_table,
    read_table,
    settle_time,
    step_edges,
    tian_loop_gain,
    value_at,
)

PEAK_WINDOW = 400e-9
HIT_GUARD = 3e-6
CHECK_TOLERANCE = 0.10
BAND = 10e-3
STEP_WINDOW = 3e-6
STEP_GAP = 50e-9
SUPPLY_COLUMNS = ("v(out)", "v(vss)", "i(vq)", "v(board_dec)", "v(board_pre)", "v(board_vdd)", "v(board_vss)")
RECOVERY_TOLERANCE = 0.05
BASELINE_SPAN = 2e-6


def transient(folder, name, columns=("v(out)", "i(vq)")):
    table = read_table(os.path.join(folder, name), ["time", *columns])
    return table


def hit_amplitudes(table):
    """Charge (in MIP), amplitude (V) and peaking time (s) of every hit in a record."""
    hits = find_hits(table["time"], table["i(vq)"])
    results = []
    for start, _end, charge, centre in hits:
        amplitude, peaking = pulse_response(table["time"], table["v(out)"], start, centre, PEAK_WINDOW)
        results.append((charge / MIP_CHARGE, amplitude, peaking, start))
    return results


def single_hit(table):
    hits = hit_amplitudes(table)
    if len(hits) != 1:
        raise MeasureError(f"expected one hit, found {len(hits)}")
    return hits[0]


def gain_mv_per_mip(hit):
    charge, amplitude, _peaking, _start = hit
    return 1e3 * amplitude / charge


# Benches

def pulse(folder):
    hit = single_hit(transient(folder, "pulse.dat"))
    return [("gain_mv_per_mip", gain_mv_per_mip(hit)), ("peaking_ns", 1e9 * hit[2])]


def noise(folder):
    hit = single_hit(transient(folder, "noise_pulse.dat"))
    spectrum = read_table(os.path.join(folder, "noise_spectrum.dat"), ["frequency", "onoise_spectrum"])
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    power = 0.0
    for index in range(1, len(frequency)):
        width = frequency[index] - frequency[index - 1]
        if width <= 0:
            raise MeasureError("noise frequencies must rise")
        power += 0.5 * (density[index] ** 2 + density[index - 1] ** 2) * width
    rms = math.sqrt(power)
    peak = gain_mv_per_mip(hit) * 1e-3
    path = os.path.join(folder, "noise_contributions.txt")
    try:
        with open(path) as handle:
            total, groups = noise_contributions(handle.readlines())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if abs(total - rms) > 0.01 * rms:
        raise MeasureError(f"ngspice integrates {total:.4g} V, the spectrum sums to {rms:.4g} V")
    figures = [("enc_e", enc_electrons(rms, peak)), ("noise_uv", 1e6 * rms), ("gain_mv_per_mip", 1e3 * peak)]
    for group, value in sorted(groups.items(), key=lambda item: -item[1]):
        figures.append((f"enc_{group}_e", enc_electrons(value, peak)))
    return figures


def linearity(folder):
    worst_3, worst_4 = 0.0, 0.0
    figures = []
    for name, label in (("linearity_0ua.dat", "0ua"), ("linearity_5ua.dat", "5ua")):
        hits = hit_amplitudes(transient(folder, name))
        if len(hits) != 8:
            raise MeasureError(f"{name}: expected eight hits, found {len(hits)}")
        charges = [hit[0] for hit in hits]
        amplitudes = [hit[1] for hit in hits]
        up_to_3 = [index for index, charge in enumerate(charges) if charge < 3.2]
        deviation_3 = linearity_deviation([charges[i] for i in up_to_3], [amplitudes[i] for i in up_to_3])
        deviation_4 = linearity_deviation(charges, amplitudes)
        worst_3 = max(worst_3, deviation_3)
        worst_4 = max(worst_4, deviation_4)
        figures.append((f"deviation_{label}_pct", deviation_3))
    return [("deviation_pct", worst_3), ("deviation_4mip_pct", worst_4), *figures]


def check_hits_agree(reference, check):
    return abs(check - reference) <= CHECK_TOLERANCE * abs(reference)


def edge_settling(table, edge):
    """Shift, settling and check ratio of a record with one hit before a leakage edge and one after."""
    time, vout = table["time"], table["v(out)"]
    hits = hit_amplitudes(table)
    if len(hits) != 2 or not hits[0][3] < edge < hits[1][3]:
        raise MeasureError("expected one hit before the leakage edge and one after")
    before = mean_between(time, vout, edge - 2e-6, edge - 50e-9)
    final = mean_between(time, vout, hits[1][3] - 2e-6, hits[1][3] - 50e-9)
    excluded = [(hit[3], hit[3] + HIT_GUARD) for hit in hits]
    settle = settle_time(time, vout, before, BAND, edge, excluded)
    check_after = hits[1][3] - edge
    if not check_hits_agree(hits[0][1], hits[1][1]):
        settle = max(settle, check_after + 1e-6)
    return [
        ("shift_mv", 1e3 * abs(final - before)),
        ("settle_us", 1e6 * settle),
        ("check_ratio", hits[1][1] / hits[0][1]),
    ]


def baseline(folder):
    table = transient(folder, "baseline.dat", ("v(out)", "i(vq)", "i(vleak)"))
    steps = [moment for moment, current in zip(table["time"], table["i(vleak)"]) if current > 2.5e-6]
    if not steps:
        raise MeasureError("the leakage never stepped")
    return edge_settling(table, steps[0])


def leakage_fall(folder):
    table = transient(folder, "leakage_fall.dat", ("v(out)", "i(vq)", "i(vleak)"))
    leakage = list(zip(table["time"], table["i(vleak)"]))
    rise = next((index for index, (_moment, current) in enumerate(leakage) if current > 2.5e-6), None)
    if rise is None:
        raise MeasureError("the leakage never stepped up")
    falls = [moment for moment, current in leakage[rise:] if current < 2.5e-6]
    if not falls:
        raise MeasureError("the leakage never fell")
    return edge_settling(table, falls[0])


def startup(folder):
    reference = single_hit(transient(folder, "startup_settled.dat"))
    table = transient(folder, "startup_ramp.dat", ("v(out)", "i(vq)", "v(board)"))
    time, vout = table["time"], table["v(out)"]
    supply = table["v(board)"]
    top = max(supply)
    ramp_end = next(moment for moment, value in zip(time, supply) if value >= 0.999 * top)
    hits = hit_amplitudes(table)
    if len(hits) != 2 or hits[0][3] < ramp_end:
        raise MeasureError("expected two check hits after the supply ramp")
    final = mean_between(time, vout, hits[1][3] - 2e-6, hits[1][3] - 50e-9)
    excluded = [(hit[3], hit[3] + HIT_GUARD) for hit in hits]
    settle = settle_time(time, vout, final, BAND, ramp_end, excluded)
    figures = []
    for number, hit in enumerate(hits, start=1):
        if not check_hits_agree(reference[1], hit[1]):
            settle = max(settle, hit[3] - ramp_end + 1e-6)
        figures.append((f"check{number}_ratio", hit[1] / reference[1]))
    return [("settle_us", 1e6 * settle), *figures]


def loop_margin(folder, prefix, node, probe):
    names = [f"v({node})", f"i({probe})"]
    frequency, voltage_run = read_complex_table(os.path.join(folder, f"{prefix}_v.dat"), names)
    frequency_i, current_run = read_complex_table(os.path.join(folder, f"{prefix}_i.dat"), names)
    if frequency != frequency_i:
        raise MeasureError(f"{prefix}: the two injections were swept differently")
    gain = [
        tian_loop_gain(voltage_run[names[0]][k], voltage_run[names[1]][k], current_run[names[0]][k], current_run[names[1]][k])
        for k in range(len(frequency))
    ]
    return phase_margin(frequency, gain)


def loop(folder):
    figures = []
    worst = {}
    for loop_name, node, probe in (("preamp", "pre", "vpre_probe"), ("comp", "isink", "vcomp_probe")):
        for copies in ("moving", "held"):
            margin = loop_margin(folder, f"{loop_name}_{copies}", node, probe)
            figures.append((f"{loop_name}_pm_{copies}_deg", margin))
            worst[loop_name] = min(worst.get(loop_name, margin), margin)
    return [("preamp_pm_deg", worst["preamp"]), ("comp_pm_deg", worst["comp"]), *figures]


def fast_loop(folder):
    margins = [(copies, loop_margin(folder, f"fast_{copies}", "isink", "vcomp_probe")) for copies in ("moving", "held")]
    return [("pm_deg", min(margin for _copies, margin in margins)),
            *[(f"pm_{copies}_deg", margin) for copies, margin in margins]]


def power(folder):
    names = ["v(vdd_pre)", "v(vdd)", "v(vss)", "v(ibias)", "v(vcon)", "v(sha1)",
             "i(vsense_pre)", "i(vsense_vdd)", "i(vsense_bias)", "v(vcon_source)", "v(board)"]
    table = read_table(os.path.join(folder, "power.dat"), ["time", *names])
    samples = []
    for k in range(len(table["time"])):
        ground = table["v(vss)"][k]
        watts = (table["v(vdd_pre)"][k] - ground) * table["i(vsense_pre)"][k]
        watts += (table["v(vdd)"][k] - ground) * table["i(vsense_vdd)"][k]
        watts += (table["v(ibias)"][k] - ground) * table["i(vsense_bias)"][k]
        watts += (table["v(vcon)"][k] - ground) * (table["v(vcon_source)"][k] - table["v(vcon)"][k]) / 10e3
        watts += (table["v(sha1)"][k] - ground) * (table["v(board)"][k] - table["v(sha1)"][k]) / 1e3
        samples.append(watts)
    time = table["time"]
    energy = sum(0.5 * (samples[k] + samples[k - 1]) * (time[k] - time[k - 1]) for k in range(1, len(time)))
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasureError("the power record has no length")
    return [("total_mw", 1e3 * energy / span),
            ("vdd_pre_ua", 1e6 * table["i(vsense_pre)"][-1]),
            ("vdd_ua", 1e6 * table["i(vsense_vdd)"][-1])]


def pileup(folder):
    """Undershoot after a lone hit, and the second of two hits 300 ns apart against the lone one."""
    table = transient(folder, "pileup.dat", ("v(out)", "i(vq)", "v(xchannel.sh)"))
    time, vout = table["time"], table["v(out)"]
    hits = find_hits(time, table["i(vq)"])
    if len(hits) != 3:
        raise MeasureError(f"expected a lone hit and a pair, found {len(hits)} hits")
    lone, first, second = hits
    if not lone[1] + 8e-6 < first[0] < second[0] < first[0] + 1e-6:
        raise MeasureError("the hits are not a lone one followed by a close pair")
    quiet = mean_between(time, vout, lone[0] - 1e-6, lone[0] - 50e-9)
    _amplitude, peaking = pulse_response(time, vout, lone[0], lone[3], PEAK_WINDOW)
    peak = value_at(time, vout, lone[3] + peaking) - quiet
    if peak <= 0:
        raise MeasureError("the lone hit reads no positive peak")
    tail = [value for moment, value in zip(time, vout) if lone[3] + peaking < moment < first[0] - 50e-9]
    if not tail:
        raise MeasureError("no samples between the lone peak and the pair")
    undershoot = max(quiet - min(tail), 0.0)
    before_pair = mean_between(time, vout, first[0] - 1e-6, first[0] - 50e-9) - quiet
    if abs(before_pair) > 0.01 * peak:
        raise MeasureError(f"out sits {1e3 * before_pair:.3g} mV off its quiet level before the pair")
    ratio = (value_at(time, vout, second[3] + peaking) - quiet) / peak
    shaper_node = mean_between(time, table["v(xchannel.sh)"], lone[0] - 1e-6, lone[0] - 50e-9)
    return [("undershoot_pct", 100.0 * undershoot / peak), ("pair_ratio", ratio),
            ("pair_error_pct", 100.0 * abs(ratio - 1.0)), ("peak_mv", 1e3 * peak),
            ("peaking_ns", 1e9 * peaking), ("shaper_node_v", shaper_node)]


def channel(folder):
    hit = single_hit(transient(folder, "channel.dat"))
    return [("peak_mv", 1e3 * hit[1]), ("charge_mip", hit[0])]


def mismatch(folder):
    gains = {}
    for label in ("5p", "20p"):
        gains[label] = gain_mv_per_mip(single_hit(transient(folder, f"mismatch_{label}.dat")))
    offset = read_table(os.path.join(folder, "mismatch_offset.dat"), ["time", "v(xchannel.pre)", "v(vcon)"])
    offset_mv = 1e3 * abs(offset["v(xchannel.pre)"][-1] - offset["v(vcon)"][-1])
    good = all(35 <= gain <= 70 for gain in gains.values()) and offset_mv <= 60
    return [("pass", 1 if good else 0), ("gain_5p_mv", gains["5p"]), ("gain_20p_mv", gains["20p"]),
            ("offset_mv", offset_mv)]


def supply_steps(table):
    """Reference gain (V/MIP) and MIP per mV of each path's step in one supply_rejection record."""
    time = table["time"]
    out = [value - ground for value, ground in zip(table["v(out)"], table["v(vss)"])]
    sources = {
        "vdd_pre": [pad - board for pad, board in zip(table["v(board_pre)"], table["v(board_dec)"])],
        "vdd": [pad - board for pad, board in zip(table["v(board_vdd)"], table["v(board_dec)"])],
        "vss": table["v(board_vss)"],
    }
    steps = sorted((*step_edges(time, series), path) for path, series in sources.items())
    charge, amplitude, _peaking, start = single_hit({"time": time, "v(out)": out, "i(vq)": table["i(vq)"]})
    if amplitude <= 0:
        raise MeasureError("the reference hit does not rise at out")
    if start + HIT_GUARD > steps[0][0]:
        raise MeasureError("the reference hit must settle before the first supply step")
    volts_per_mip = amplitude / charge
    figures = {}
    for index, (moment, size, path) in enumerate(steps):
        end = steps[index + 1][0] - STEP_GAP if index + 1 < len(steps) else time[-1]
        if end - moment < STEP_WINDOW:
            raise MeasureError(f"the {path} step leaves under {STEP_WINDOW * 1e6:g} us to the next edge")
        excursion = largest_excursion(time, out, moment, end)
        figures[path] = abs(excursion) / volts_per_mip / abs(1e3 * size)
    return volts_per_mip, figures


def supply_rejection(folder):
    figures = []
    for prefix, name in (("", "supply_pre_return.dat"), ("vss_return_", "supply_vss_return.dat")):
        volts_per_mip, paths = supply_steps(transient(folder, name, SUPPLY_COLUMNS))
        figures += [(f"{prefix}{path}_mip_per_mv", paths[path]) for path in ("vdd_pre", "vdd", "vss")]
        figures.append((f"{prefix}gain_mv_per_mip", 1e3 * volts_per_mip))
    return figures


def large_hit(folder):
    """False pulse and recovery after 100 MIP hits, read against a 1 MIP reference hit."""
    table = transient(folder, "large_hit.dat", ("v(out)", "i(vq)", "i(vqbig)"))
    time, vout = table["time"], table["v(out)"]
    small = find_hits(time, table["i(vq)"])
    big = find_hits(time, table["i(vqbig)"])
    if len(big) < 2:
        raise MeasureError(f"expected two or more big hits, found {len(big)}")
    reference, checks = small[0], small[1:]
    if not reference[1] < big[0][0]:
        raise MeasureError("the reference hit must come before the first big hit")
    if not checks:
        raise MeasureError("no check hits")
    for hit in checks:
        if abs(hit[2] - reference[2]) > 0.01 * abs(reference[2]):
            raise MeasureError(f"check hit at {hit[0]:.3e} s carries another charge than the reference")
    amplitude, peaking = pulse_response(time, vout, reference[0], reference[3], PEAK_WINDOW)
    if amplitude <= 0:
        raise MeasureError("the reference hit reads no positive pulse")

    # each big hit owns the record up to the next one
    ends = [hit[0] for hit in big[1:]] + [time[-1]]
    baselines = []
    for start, end in zip([hit[0] for hit in big], ends):
        low = start - BASELINE_SPAN
        if any(low - HIT_GUARD < hit[0] < start for hit in small):
            raise MeasureError(f"a check hit disturbs the baseline before the big hit at {start:.3e} s")
        baselines.append(mean_between(time, vout, low, start - 50e-9))

    # The big pulse ends where out first falls below its baseline after the
    # big peak, so its undershoot stays part of it.
    start, end, baseline = big[0][0], ends[0], baselines[0]
    if any(start < hit[0] < end for hit in checks):
        raise MeasureError("the first big hit must have no check hits after it")
    window = [index for index, moment in enumerate(time) if start <= moment <= start + PEAK_WINDOW]
    if not window:
        raise MeasureError("no samples after the first big hit")
    peak = max(window, key=lambda index: vout[index])
    ended = next((index for index in range(peak, len(time)) if time[index] <= end and vout[index] < baseline), None)
    if ended is None:
        raise MeasureError("out never falls back below its baseline after the big hit")
    after = range(ended, len(time))
    highest = max((index for index in after if time[index] <= end), key=lambda index: vout[index])
    false_pulse = max(0.0, vout[highest] - baseline) / amplitude

    # A reading samples out at the reference's peaking time after the check
    # charge, against the baseline before that check's big hit.
    readings = []
    for hit in checks:
        owner = max((k for k in range(len(big)) if big[k][0] < hit[0]), default=None)
        if owner is None:
            raise MeasureError(f"check hit at {hit[0]:.3e} s comes before every big hit")
        delay = hit[3] - big[owner][3]
        value = value_at(time, vout, hit[3] + peaking) - baselines[owner]
        readings.append((delay, value / amplitude))
    readings.sort()
    if len(readings) < 2:
        raise MeasureError("the recovery needs two or more check delays")

    # If even the last check misses, the recovery is printed one grid step
    # past the last delay, so the row fails with a figure.
    recovery = readings[-1][0] + (readings[-1][0] - readings[-2][0])
    for delay, ratio in reversed(readings):
        if abs(ratio - 1) > RECOVERY_TOLERANCE:
            break
        recovery = delay

    figures = [
        ("false_pulse_mip", false_pulse),
        ("false_pulse_us", 1e6 * (time[highest] - big[0][3])),
        ("recovery_us", 1e6 * recovery),
        ("reference_mv", 1e3 * amplitude),
        ("baseline_drift_mv", 1e3 * max(abs(value - baselines[0]) for value in baselines)),
    ]
    figures += [(f"check_{round(delay * 1e9)}ns_mip", ratio) for delay, ratio in readings]
    return figures


BENCHES = {
    "pulse": pulse,
    "noise": noise,
    "linearity": linearity,
    "baseline": baseline,
    "leakage_fall": leakage_fall,
    "startup": startup,
    "loop": loop,
    "fast_loop": fast_loop,
    "power": power,
    "channel": channel,
    "pileup": pileup,
    "mismatch": mismatch,
    "supply_rejection": supply_rejection,
    "large_hit": large_hit,
}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](folder)
    except (MeasureError, StopIteration) as error:
        print(f"post.py {arguments[0]}: {error or 'no sample met the condition'}", file=sys.stderr)
        return 1
    for name, value in figures:
        if isinstance(value, float) and not math.isfinite(value):
            print(f"post.py {arguments[0]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
