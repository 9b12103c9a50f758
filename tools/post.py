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
    linearity_deviation,
    mean_between,
    phase_margin,
    pulse_response,
    read_complex_table,
    read_table,
    settle_time,
    tian_loop_gain,
    value_at,
)

PEAK_WINDOW = 400e-9
HIT_GUARD = 3e-6
CHECK_TOLERANCE = 0.10
BAND = 10e-3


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
