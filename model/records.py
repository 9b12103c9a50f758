"""Records of the gyrstrip model that are too long for CI, written into doc/records.rst."""

import argparse
import bisect
import concurrent.futures
import datetime
import math
import os
import re
import subprocess
import sys
import textwrap
import time as clock
import tomllib

import matplotlib
import numpy

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import post  # noqa: E402
from measure import (  # noqa: E402
    MIP_CHARGE,
    MeasureError,
    find_hits,
    linear_fit,
    linearity_deviation,
    pulse_response,
    value_at,
)
from noise import MODEL_DECK as NOISE_DECK  # noqa: E402

SEED_PILEUP = 20261221

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMITS = os.path.join(ROOT, "signoff", "gyrstrip.limits.toml")
PARALLEL_RUNS = 2

# charge pulse
PULSE_EDGE = 1e-9
PULSE_LENGTH = 10e-9
PULSE_CENTRE = 5.5e-9
MIN_SPACING = 12e-9

BASELINE_LIMIT_MV = 10.0
GAIN_LIMITS_MV = (35.0, 70.0)

RAMP_TIME = 2e-3
RAMP_TOP = 5e-6
RAMP_PERIOD = 20e-6
RAMP_HITS = 100
RAMP_CDET = "10p"
BASELINE_SPAN = 1e-6
BASELINE_GUARD = 50e-9
PRE_PROBE = "v(nchannel#pre)"

PILEUP_RATES = (0.1e6, 0.3e6, 1e6, 2e6, 5e6)
PILEUP_HITS = 400
PILEUP_QUIET = 10e-6
PILEUP_TAIL = 1e-6
PILEUP_LEAD = 5e-9
UNDERSHOOT_WINDOW = (0.2e-6, 1e-6)

LINEARITY_CHARGES = (0.1, 0.25, 0.5, 0.75, 1, 1.5, 2, 2.5, 3, 3.5, 4, 5, 6)
LINEARITY_FIRST = 10e-6
LINEARITY_SPACING = 5e-6
LINEARITY_LEAKAGE = (("0ua", "0"), ("5ua", "5u"))
LINEARITY_TOPS = (3, 4, 6)

ENC_CDET_PF = (2, 3, 5, 7, 10, 15, 20, 25, 30)
ENC_LEAKAGE = (("0ua", "0"), ("1ua", "1u"))
ENC_FREQUENCIES = 301

# Gear with trtol=1 and a 10 ns step ceiling keeps millisecond records to a
# few hundred thousand points. Fixed 1 ns steps would write millions.
TRANSIENT_DECK = """gyrstrip model, {title}
.temp {temp}
.options method=gear reltol=1e-4 trtol=1
.include {root}/benches/sensor.inc
{card}

xsensor in far 0 strip_sensor cdet={cdet}
xleakage far 0 strip_leakage ileak={ileak} noise_copy=0
{extra}
Vq qnode far 0
{charge}
Nchannel in out 0 gyrstrip_fit

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vq) {probes}
{analysis}
wrdata {name}.dat v(out) i(vq) {probes}
.endc
.end
"""


class Record:
    def __init__(self, key, title):
        self.key = key
        self.title = title
        self.commands = []
        self.seed = "none, the record draws nothing at random"
        self.counts = []
        self.seconds = 0.0
        self.failure = None
        self.values = {}
        self.tolerates_job_errors = False

    @property
    def failed(self):
        return self.failure is not None


class Job:
    def __init__(self, record, folder, name, text):
        self.record = record
        self.folder = folder
        self.name = name
        self.text = text
        self.seconds = 0.0
        self.error = None
        self.arrivals = None
        self.rate = None


# Fit runs

def card_path(records, corner):
    return os.path.join(records, f"fit_{corner}", "spec", "model", corner, "model_card.spice")


def read_card(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"no model card at {path} ({error.strerror}), so the fit did not finish") from error
    cards = [line for line in lines if line.lower().startswith(".model gyrstrip_fit gyrstrip ")]
    if len(cards) != 1:
        raise MeasureError(f"{path} holds {len(cards)} gyrstrip_fit model lines, not one")
    if not re.search(r"\bc1=\S", cards[0]):
        raise MeasureError(f"{path} lacks the fitted parameters")
    return cards[0]


def card_parameter(card, name):
    match = re.search(rf"\s{name}=(\S+)", card)
    if not match:
        raise MeasureError(f"the model card lacks {name}")
    return float(match.group(1))


def corner_temperatures(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: float(corner["temp"]) for corner in limits["corner"]}


def git_commit():
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        return "unknown"
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":!doc/records.rst", ":!doc/record_*.png"],
                             cwd=ROOT)
    return run.stdout.strip() + (" with local changes" if changed.returncode else "")


class FitRun:
    def __init__(self, records, corner):
        self.corner = corner
        self.folder = os.path.join(records, f"fit_{corner}")
        self.card = None
        self.date = None
        self.agreement = None
        self.failure = None
        path = card_path(records, corner)
        try:
            self.card = read_card(path)
            self.date = datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()
        except MeasureError as error:
            self.failure = str(error)
        log = os.path.join(records, f"fit_{corner}.log")
        if os.path.exists(log):
            with open(log) as handle:
                match = re.search(r"row model_agreement\b[^:]*:\s*([-\d.eE+]+)\s*%", handle.read())
            if match:
                self.agreement = float(match.group(1))


# Stimulus

def poisson_arrivals(rate, count, seed, start):
    """Arrival times of `count` hits at `rate`, with at least MIN_SPACING between them.

    Each gap is MIN_SPACING plus an exponential draw of mean 1/rate - MIN_SPACING,
    so the mean rate stays exact and no two pulses share an edge.
    """
    if rate <= 0 or count < 1:
        raise ValueError("the rate and the count must be positive")
    mean_gap = 1.0 / rate - MIN_SPACING
    if mean_gap <= 0:
        raise ValueError(f"{rate:g} Hz leaves no room between pulses")
    generator = numpy.random.default_rng(seed)
    gaps = MIN_SPACING + generator.exponential(mean_gap, count)
    return start + numpy.cumsum(gaps)


def pulse_points(arrivals, charges):
    """PWL corners of one current pulse (10 ns long, 1 ns edges) per arrival."""
    if len(arrivals) != len(charges):
        raise ValueError("one charge is needed per arrival")
    points = [(0.0, 0.0)]
    last = 0.0
    for moment, charge in zip(arrivals, charges):
        if moment <= last:
            raise ValueError(f"the pulse at {moment:.4e} s overlaps the one before")
        height = charge / PULSE_LENGTH
        points += [(moment, 0.0), (moment + PULSE_EDGE, height), (moment + PULSE_LENGTH, height),
                   (moment + PULSE_LENGTH + PULSE_EDGE, 0.0)]
        last = moment + PULSE_LENGTH + PULSE_EDGE
    return points


def pwl_source(name, plus, minus, points, per_line=4):
    lines = [f"{name} {plus} {minus} PWL("]
    for first in range(0, len(points), per_line):
        pairs = " ".join(f"{moment:.6e} {value:.6e}" for moment, value in points[first:first + per_line])
        lines.append(f"+ {pairs}")
    lines.append("+ )")
    return "\n".join(lines)


# Measures

def stretch(time, low, high):
    """Index range of the samples from just before `low` to just after `high`."""
    first = max(bisect.bisect_left(time, low) - 1, 0)
    last = min(bisect.bisect_right(time, high) + 1, len(time))
    return first, last


def window_mean(time, values, low, high):
    first, last = stretch(time, low, high)
    picked = [value for moment, value in zip(time[first:last], values[first:last]) if low <= moment <= high]
    if not picked:
        raise MeasureError(f"no samples between {low:.4e} and {high:.4e} s")
    return sum(picked) / len(picked)


def long_record_hits(table, threshold_fraction=0.05):
    """hit_amplitudes of tools/post.py, with each hit measured on its own stretch of a long record."""
    time, vout = table["time"], table["v(out)"]
    results = []
    for start, _end, charge, centre in find_hits(time, table["i(vq)"], threshold_fraction):
        first, last = stretch(time, start, start + post.PEAK_WINDOW)
        amplitude, peaking = pulse_response(time[first:last], vout[first:last], start, centre, post.PEAK_WINDOW)
        results.append((charge / MIP_CHARGE, amplitude, peaking, start))
    return results


def ramp_points(table, ramp_time=RAMP_TIME, top=RAMP_TOP):
    """(leakage in A, baseline in V, gain in mV/MIP) at every hit of the ramp record."""
    time, vout = table["time"], table["v(out)"]
    points = []
    for charge, amplitude, _peaking, start in long_record_hits(table):
        baseline = window_mean(time, vout, start - BASELINE_SPAN, start - BASELINE_GUARD)
        leakage = top * min(max(start / ramp_time, 0.0), 1.0)
        points.append((leakage, baseline, 1e3 * amplitude / charge))
    return points


def pileup_figures(table, arrivals, quiet, isolated, peak_delay):
    """Baseline shift and gain of every hit of a pile-up record.

    Each hit is read at `peak_delay` after its start, where an isolated hit
    peaks, against the quiet baseline and the isolated peak `isolated`.
    Overlapping hits are read the same way, as a peak-mode readout would.
    """
    time, vout = table["time"], table["v(out)"]
    if isolated <= 0:
        raise MeasureError("the isolated 1 MIP peak must be positive")
    shifts, ratios, gaps = [], [], []
    overlapping = 0
    for index, start in enumerate(arrivals):
        before = arrivals[index - 1] if index > 0 else -math.inf
        following = arrivals[index + 1] if index + 1 < len(arrivals) else math.inf
        if min(start - before, following - start) < peak_delay:
            overlapping += 1
        shifts.append(value_at(time, vout, start - PILEUP_LEAD) - quiet)
        ratios.append((value_at(time, vout, start + peak_delay) - quiet) / isolated)
        gaps.append(start - before)
    ratios, gaps = numpy.array(ratios), numpy.array(gaps)
    after = (gaps >= UNDERSHOOT_WINDOW[0]) & (gaps <= UNDERSHOOT_WINDOW[1])
    return {
        "shift_mv": 1e3 * float(numpy.mean(shifts)),
        "shift_rms_mv": 1e3 * float(numpy.std(shifts)),
        "loss_pct": 100 * (1 - float(numpy.mean(ratios))),
        "spread_pct": 100 * float(numpy.std(ratios)),
        "undershoot_loss_pct": 100 * (1 - float(numpy.mean(ratios[after]))) if numpy.any(after) else None,
        "undershoot_hits": int(numpy.count_nonzero(after)),
        "overlapping": overlapping,
        "gaps": gaps,
        "ratios": ratios,
    }


def linearity_figures(hits, tops=LINEARITY_TOPS):
    charges = [hit[0] for hit in hits]
    amplitudes = [hit[1] for hit in hits]
    figures = {}
    for top in tops:
        used = [index for index, charge in enumerate(charges) if charge <= top * 1.01]
        figures[top] = linearity_deviation([charges[i] for i in used], [amplitudes[i] for i in used])
    slope, _offset = linear_fit(charges, amplitudes)
    return figures, slope


def read_record(folder, name):
    table = post.transient(folder, f"{name}.dat")
    if len(table["time"]) < 3:
        raise MeasureError(f"{name}.dat is too short")
    return table


# Records

def transient_deck(title, name, temp, card, cdet, ileak, charge, analysis, extra="", probes=""):
    return TRANSIENT_DECK.format(title=title, name=name, temp=temp, root=ROOT, card=card, cdet=cdet, ileak=ileak,
                                 extra=extra, charge=charge, analysis=analysis, probes=probes)


def relative(path):
    return os.path.relpath(path, ROOT) if path.startswith(ROOT) else path


def command(job, analysis):
    return f"``ngspice -b {job.name}.sp`` in ``{relative(job.folder)}`` ({analysis})"


def ramp_record(records, fits, temperatures):
    record = Record("ramp", "Slow leakage ramp")
    jobs = []
    stop = RAMP_PERIOD * RAMP_HITS + 0.5e-6
    analysis = f"tran 1n {stop * 1e6:g}u 0 10n"
    if fits["tt"].card:
        folder = os.path.join(records, "ramp")
        charge = f"Iq 0 qnode PULSE(0 {MIP_CHARGE / PULSE_LENGTH:.6e} {RAMP_PERIOD:g} 1n 1n 9n {RAMP_PERIOD:g})"
        extra = f"Iramp 0 far PWL(0 0 {RAMP_TIME:g} {RAMP_TOP:g})"
        text = transient_deck("slow leakage ramp at 10 pF", "ramp", temperatures["tt"], fits["tt"].card, RAMP_CDET,
                              "0", charge, analysis, extra, PRE_PROBE)
        jobs.append(Job(record, folder, "ramp", text))
        record.commands.append(command(jobs[-1], analysis))
    record.counts.append(f"{RAMP_HITS} hits of 1 MIP")

    def measure(record, jobs):
        table = post.transient(jobs[0].folder, "ramp.dat", ("v(out)", "i(vq)", PRE_PROBE))
        points = ramp_points(table)
        if len(points) != RAMP_HITS:
            raise MeasureError(f"expected {RAMP_HITS} hits, found {len(points)}")
        record.counts.append(f"{len(table['time'])} time points")
        record.values["points"] = points
        card = fits["tt"].card
        vcon = card_parameter(card, "vcon")
        record.values["sag"] = [vcon - value_at(table["time"], table[PRE_PROBE], start - BASELINE_GUARD)
                                for start in (RAMP_PERIOD * (index + 1) for index in range(RAMP_HITS))]
        record.values["card"] = {name: card_parameter(card, name) for name in ("vedge", "itail", "c1", "n3", "r3")}
        record.values["temp"] = temperatures["tt"]
    return record, jobs, measure


def pileup_record(records, fits, temperatures):
    record = Record("pileup", "Pile-up from random hits")
    record.seed = f"SEED_PILEUP = {SEED_PILEUP}, the same for every rate"
    jobs = []
    if fits["tt"].card:
        card, temp = fits["tt"].card, temperatures["tt"]
        single = f"Iq 0 qnode PULSE(0 {MIP_CHARGE / PULSE_LENGTH:.6e} {PILEUP_QUIET:g} 1n 1n 9n 1)"
        stop = PILEUP_QUIET + 2e-6
        for name, analysis in (("isolated", f"tran 1n {stop * 1e6:g}u 0 10n"),
                               ("isolated_fine", f"tran 0.2n {stop * 1e6:g}u")):
            text = transient_deck("isolated 1 MIP hit at 10 pF", name, temp, card, "10p", "0", single, analysis)
            jobs.append(Job(record, os.path.join(records, "pileup", name), name, text))
            record.commands.append(command(jobs[-1], analysis))
        for rate in PILEUP_RATES:
            arrivals = poisson_arrivals(rate, PILEUP_HITS, SEED_PILEUP, PILEUP_QUIET)
            source = pwl_source("Iq", "0", "qnode", pulse_points(arrivals, [MIP_CHARGE] * PILEUP_HITS))
            name = f"rate_{rate / 1e6:g}mhz".replace(".", "p")
            analysis = f"tran 1n {(arrivals[-1] + PILEUP_TAIL) * 1e6:.6g}u 0 10n"
            text = transient_deck(f"{PILEUP_HITS} random hits at {rate / 1e6:g} MHz, 10 pF", name, temp, card, "10p",
                                  "0", source, analysis)
            jobs.append(Job(record, os.path.join(records, "pileup", name), name, text))
            jobs[-1].arrivals = arrivals
            jobs[-1].rate = rate
            record.commands.append(command(jobs[-1], analysis))
    record.counts.append(f"{PILEUP_HITS} hits per rate at {len(PILEUP_RATES)} rates")

    def measure(record, jobs):
        isolated = read_record(jobs[0].folder, "isolated")
        quiet = window_mean(isolated["time"], isolated["v(out)"], PILEUP_QUIET / 2, PILEUP_QUIET - BASELINE_GUARD)
        charge, _amplitude, peaking, start = post.single_hit(isolated)
        peak_delay = PULSE_CENTRE + peaking
        peak = (value_at(isolated["time"], isolated["v(out)"], start + peak_delay) - quiet) / charge
        fine = post.single_hit(read_record(jobs[1].folder, "isolated_fine"))
        record.values["isolated"] = (peak, peaking, fine[1] / fine[0])
        rows = []
        points = 0
        for job in jobs[2:]:
            table = read_record(job.folder, job.name)
            points += len(table["time"])
            found = find_hits(table["time"], table["i(vq)"])
            if len(found) != PILEUP_HITS:
                raise MeasureError(f"{job.name}: the deck delivered {len(found)} hits, not {PILEUP_HITS}")
            own_quiet = window_mean(table["time"], table["v(out)"], PILEUP_QUIET / 2, PILEUP_QUIET - BASELINE_GUARD)
            figures = pileup_figures(table, list(job.arrivals), own_quiet, peak, peak_delay)
            figures["rate"] = job.rate
            figures["span_us"] = 1e6 * (job.arrivals[-1] - PILEUP_QUIET)
            rows.append(figures)
        record.counts.append(f"{points} time points over the {len(rows)} rates")
        record.values["rows"] = rows
    return record, jobs, measure


def linearity_record(records, fits, temperatures):
    record = Record("linearity", "Full linearity")
    jobs = []
    stop = LINEARITY_FIRST + LINEARITY_SPACING * len(LINEARITY_CHARGES)
    analysis = f"tran 1n {stop * 1e6:g}u"
    if fits["tt"].card:
        arrivals = [LINEARITY_FIRST + index * LINEARITY_SPACING for index in range(len(LINEARITY_CHARGES))]
        source = pwl_source("Iq", "0", "qnode", pulse_points(arrivals, [q * MIP_CHARGE for q in LINEARITY_CHARGES]))
        for label, ileak in LINEARITY_LEAKAGE:
            name = f"linearity_{label}"
            text = transient_deck(f"charges of 0.1 to 6 MIP at 10 pF, {ileak}A", name, temperatures["tt"],
                                  fits["tt"].card, "10p", ileak, source, analysis)
            jobs.append(Job(record, os.path.join(records, "linearity", label), name, text))
            record.commands.append(command(jobs[-1], analysis))
    record.counts.append(f"{len(LINEARITY_CHARGES)} charges at each of {len(LINEARITY_LEAKAGE)} leakages")

    def measure(record, jobs):
        for job, (label, _ileak) in zip(jobs, LINEARITY_LEAKAGE):
            table = read_record(job.folder, job.name)
            hits = long_record_hits(table, threshold_fraction=0.005)
            if len(hits) != len(LINEARITY_CHARGES):
                raise MeasureError(f"{job.name}: expected {len(LINEARITY_CHARGES)} hits, found {len(hits)}")
            deviations, slope = linearity_figures(hits)
            record.values[label] = {"hits": hits, "deviations": deviations, "slope": slope}
    return record, jobs, measure


def enc_record(records, fits, temperatures):
    record = Record("enc", "ENC against detector capacitance")
    jobs = []
    cases = []
    for corner in CORNERS:
        if not fits[corner].card:
            continue
        for cdet in ENC_CDET_PF:
            for label, ileak in ENC_LEAKAGE:
                folder = os.path.join(records, "enc", corner, f"{cdet}p_{label}")
                text = NOISE_DECK.format(temp=temperatures[corner], root=ROOT, card=fits[corner].card,
                                         cdet=f"{cdet}p", ileak=ileak)
                jobs.append(Job(record, folder, "noise", text))
                cases.append((corner, cdet, label))
    analysis = "noise v(out) iq dec 50 1k 1G 1, then tran 0.1n 1u 0 0.5n"
    folders = relative(os.path.join(records, "enc")) + "/CORNER/CDET_LEAKAGE"
    record.commands.append(f"``ngspice -b noise.sp`` in ``{folders}`` ({analysis})")
    record.counts.append(f"{len(ENC_CDET_PF)} capacitances, {len(ENC_LEAKAGE)} leakages and {len(CORNERS)} corners,"
                         f" {ENC_FREQUENCIES} frequencies each")

    def measure(record, jobs):
        results = {}
        errors = []
        for job, case in zip(jobs, cases):
            if job.error:
                errors.append(f"{case[0]} {case[1]} pF {case[2]}: {job.error}")
                continue
            try:
                figures = dict(post.noise(job.folder))
                results[case] = (figures["enc_e"], figures["gain_mv_per_mip"])
            except MeasureError as error:
                errors.append(f"{case[0]} {case[1]} pF {case[2]}: {error}")
        record.values["results"] = results
        missing = [corner for corner in CORNERS if not fits[corner].card]
        if missing:
            errors.append("no model card at " + ", ".join(missing))
        if errors:
            raise MeasureError("; ".join(errors))
    record.tolerates_job_errors = True
    return record, jobs, measure


RECORDS = (ramp_record, pileup_record, linearity_record, enc_record)


# Running

def run_job(job):
    os.makedirs(job.folder, exist_ok=True)
    begun = clock.monotonic()
    try:
        fit.run_ngspice(job.folder, f"{job.name}.sp", job.text, osdi=[fit.OSDI])
    except (MeasureError, OSError) as error:
        job.error = str(error)
    job.seconds = clock.monotonic() - begun
    return job


def run_records(records, fits, temperatures, chosen):
    built = [make(records, fits, temperatures) for make in RECORDS]
    built = [entry for entry in built if entry[0].key in chosen]
    jobs = [job for _record, record_jobs, _measure in built for job in record_jobs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        list(pool.map(run_job, jobs))

    for record, record_jobs, measure in built:
        record.seconds = sum(job.seconds for job in record_jobs)
        if not record_jobs:
            record.failure = "no model card for it, so nothing was simulated"
            continue
        failures = [f"{job.name}: {job.error}" for job in record_jobs if job.error]
        if failures and not record.tolerates_job_errors:
            record.failure = "; ".join(failures)
            continue
        try:
            measure(record, record_jobs)
        except (MeasureError, OSError, ValueError, KeyError, IndexError, StopIteration) as error:
            record.failure = str(error) or type(error).__name__
    return [record for record, _jobs, _measure in built]


# Figures

def figure_note(fits, corners, commit, today):
    runs = ", ".join(f"fit_{corner}" for corner in corners if fits[corner].card)
    return f"gyrstrip behavioural model ({runs}), make records at {commit}, {today}"


def save_figure(figure, path):
    figure.savefig(path, dpi=100)

    # a palette keeps every figure well under 60 kB
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)


def plot_ramp(record, path, note):
    points = numpy.array(record.values["points"])
    leakage = 1e6 * points[:, 0]
    panels = (
        (1e3 * (points[:, 1] - points[0, 1]), "baseline (mV)", "C0"),
        (points[:, 2], "gain (mV/MIP)", "C3"),
        (1e3 * numpy.array(record.values["sag"]), "VCON - pre (mV)", "C2"),
    )
    figure, axes = plt.subplots(3, 1, figsize=(6, 4), sharex=True)
    for axis, (values, label, colour) in zip(axes, panels):
        axis.plot(leakage, values, ".-", color=colour, markersize=3, linewidth=0.8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[2].axhline(1e3 * record.values["card"]["vedge"], color="0.4", linestyle=":", linewidth=0.9)
    axes[2].set_xlabel("leakage at the hit (uA)", fontsize=8)
    axes[0].set_title("Leakage ramp 0 to 5 uA in 2 ms, 1 MIP every 20 us, 10 pF, tt (dotted: fast sink edge)",
                      fontsize=8)
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.3)
    save_figure(figure, path)
    plt.close(figure)


def plot_pileup(record, path, note):
    rows = record.values["rows"]
    rates = [row["rate"] / 1e6 for row in rows]
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 4))
    left.errorbar(rates, [row["loss_pct"] for row in rows], yerr=[row["spread_pct"] for row in rows], fmt="o-",
                  color="C3", capsize=3, label="gain loss, rms as bars")
    left.plot(rates, [row["undershoot_loss_pct"] for row in rows], "s--", color="C2", markersize=4,
              label="loss 0.2 to 1 us after a hit")
    left.set_xscale("log")
    left.set_xlabel("hit rate (MHz)")
    left.set_ylabel("loss against the isolated hit (%)")
    left.legend(fontsize=7, loc="upper left")
    left.grid(alpha=0.3)
    for row, colour in zip(reversed(rows), ("C4", "C3", "C2", "C1", "C0")):
        right.semilogx(1e6 * row["gaps"], 100 * row["ratios"], ".", markersize=2, color=colour,
                       label=f"{row['rate'] / 1e6:g} MHz")
    right.axhline(100, color="0.4", linewidth=0.8)
    right.set_xlim(0.01, 100)
    right.set_ylim(40, 220)
    right.set_xlabel("time since the previous hit (us)")
    right.set_ylabel("reading against the isolated hit (%)")
    right.legend(fontsize=7, markerscale=4)
    right.grid(alpha=0.3)
    figure.suptitle(f"{PILEUP_HITS} random 1 MIP hits per rate, 10 pF, no leakage", fontsize=9)
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 0.97))
    save_figure(figure, path)
    plt.close(figure)


def plot_enc(record, path, note):
    results = record.values["results"]
    colours = {"tt": "C0", "ss_cold": "C2", "ff_hot": "C3"}
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        for label, style in (("0ua", "-"), ("1ua", "--")):
            points = [(cdet, results[(corner, cdet, label)][0]) for cdet in ENC_CDET_PF
                      if (corner, cdet, label) in results]
            if points:
                xs, ys = zip(*points)
                axes.plot(xs, ys, style, marker="o", markersize=3, color=colours[corner],
                          label=f"{corner}, {label.replace('ua', ' uA')}")
    axes.set_xlabel("Cdet (pF)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_title(".noise at out over 1 kHz to 1 GHz, per 1 MIP peak", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save_figure(figure, path)
    plt.close(figure)


# Document

def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), width=100, break_on_hyphens=False) + [""]


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in cells[1:]:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    return lines + [rule, ""]


def section(title, underline):
    return [title, underline * len(title), ""]


def record_facts(record):
    rows = [("status", "failed" if record.failed else "done")]
    rows += [("command", text) for text in record.commands]
    rows += [("seed", record.seed), ("counts", ", ".join(record.counts)),
             ("ngspice time", f"{record.seconds:.1f} s")]
    lines = [".. list-table::", "   :widths: 20 80", ""]
    for name, value in rows:
        lines += [f"   * - {name}", f"     - {value}"]
    lines.append("")
    if record.failed:
        lines += paragraph(f"The record failed: {record.failure}")
    return lines


def figure_lines(path, caption):
    if not path:
        return []
    return [f".. figure:: {os.path.basename(path)}", "   :width: 600px", "",
            f"   {caption} From the behavioural model, in the records run named at the top of this page.", ""]


def loop_lag_current(card, temp):
    """Sink current below which the weak pair cannot move C1 as fast as the ramp asks."""
    thermal = fit.BOLTZMANN * (temp + 273.15) / fit.ELECTRON
    rise = RAMP_TOP / RAMP_TIME
    slew = card["itail"] / card["c1"]
    if slew <= card["r3"] * rise:
        return math.inf, slew
    return card["n3"] * thermal * rise / (slew - card["r3"] * rise), slew


def ramp_text(record, figure):
    lines = section(record.title, "-")
    lines += paragraph(
        "The leakage rises linearly from 0 to 5 uA over 2 ms, starting from the operating point without leakage,",
        "while a 1 MIP hit arrives every 20 us from 20 us on (10 pF, tt).",
        "The baseline of a hit is the mean of ``out`` over the microsecond that ends 50 ns before it,",
        "and its gain is its peak above the value at its start, per MIP.",
        "The leakage is read from the ramp at the hit's start.",
        "With the baseline we read the preamplifier output (the model's internal node ``pre``) against the fitted",
        "VCON, since its sag below VCON tells how far the slow loop lags the ramp.")
    lines += record_facts(record)
    if record.failed:
        return lines
    points = numpy.array(record.values["points"])
    leakage, baseline, gain = 1e6 * points[:, 0], 1e3 * points[:, 1], points[:, 2]
    sag = 1e3 * numpy.array(record.values["sag"])
    later = leakage > 1.0
    spread = float(numpy.ptp(baseline))
    worst, best, deepest = int(numpy.argmin(gain)), int(numpy.argmax(gain)), int(numpy.argmax(sag))
    gain_limit = f"{GAIN_LIMITS_MV[0]:g} to {GAIN_LIMITS_MV[1]:g} mV/MIP"
    rows = [
        ("baseline before the first hit", f"{baseline[0]:.2f} mV", ""),
        ("baseline range over the ramp", f"{spread:.2f} mV", f"at most {BASELINE_LIMIT_MV:g} mV"),
        ("baseline range above 1 uA", f"{numpy.ptp(baseline[later]):.3f} mV", ""),
        ("lowest gain", f"{gain[worst]:.2f} mV/MIP at {leakage[worst]:.2f} uA", gain_limit),
        ("highest gain", f"{gain[best]:.2f} mV/MIP at {leakage[best]:.2f} uA", gain_limit),
        ("gain range above 1 uA", f"{gain[later].min():.2f} to {gain[later].max():.2f} mV/MIP", ""),
        ("largest sag of pre below VCON", f"{sag[deepest]:.1f} mV at {leakage[deepest]:.2f} uA", ""),
        ("sag of pre at 5 uA", f"{sag[-1]:.1f} mV", ""),
    ]
    lines += table(["figure", "model", "limit of the specification"], rows)
    inside = spread <= BASELINE_LIMIT_MV and GAIN_LIMITS_MV[0] <= gain.min() and gain.max() <= GAIN_LIMITS_MV[1]
    lines += paragraph("The baseline and every gain stay inside the limits of the baseline and gain rows."
                       if inside else "The record leaves the limits of the baseline or gain rows, as the table shows.")
    card = record.values["card"]
    current, slew = loop_lag_current(card, record.values["temp"])
    keeping_up = (f"which keeps up with this ramp only above about {1e9 * current:.0f} nA of sink current, so"
                  " ``pre`` falls behind below it and the loop catches up later."
                  if math.isfinite(current) else "which never keeps up with this ramp.")
    lines += paragraph(
        f"The fast sink's edge lies {1e3 * card['vedge']:.0f} mV below VCON.",
        "At the start of the ramp the sink carries only the current of the feedback resistor, and its gate must",
        "move by n3 Vt per e-fold of current.",
        f"The weak pair charges C1 at no more than {1e-3 * slew:.2f} mV/us, {keeping_up}",
        "Where ``pre`` comes close to the edge, the fast sink begins to take part of each hit's charge.")
    lines += figure_lines(figure, "Baseline before each hit (against the first), gain of each hit, and the sag of "
                          "``pre`` below VCON, against the leakage at the hit.")
    return lines


def pileup_text(record, figure):
    lines = section(record.title, "-")
    lines += paragraph(
        f"Each rate gets one train of {PILEUP_HITS} hits of 1 MIP with Poisson arrivals, written as one PWL current",
        "source, at 10 pF without leakage and tt.",
        "The train starts after 10 us of quiet, whose last 5 us give the quiet baseline.",
        "The arrivals are drawn with numpy's default generator at the fixed seed, so every rate is the same",
        "pattern stretched in time.",
        "Every gap is 12 ns plus an exponential draw whose mean makes up the rate, because the 11 ns pulses must",
        "never share an edge.")
    lines += paragraph(
        "The baseline of a hit is ``out`` 5 ns before it, less the quiet baseline.",
        "The reading of a hit is ``out`` at the time after its start where an isolated hit peaks, less the quiet",
        "baseline, and its gain loss is the shortfall of that reading against the isolated peak.",
        "Hits closer than the peaking time overlap.",
        "We read them like every other hit, as a peak-mode readout would, so a hit that rides on an earlier one",
        "reads high and one that sits in an undershoot reads low.",
        "The table counts the hits that have a neighbour within the peaking time.",
        "The isolated peak comes from a run of its own, with one hit after the same 10 us of quiet.")
    lines += record_facts(record)
    if record.failed:
        return lines
    per_mip, peaking, fine = record.values["isolated"]
    lines += paragraph(
        f"The isolated hit peaks at {1e3 * per_mip:.2f} mV, {1e9 * peaking:.1f} ns after the charge's centre.",
        f"With fixed 0.2 ns steps it peaks at {1e3 * fine:.2f} mV, so the step control of these runs (10 ns ceiling,",
        "trtol=1) moves the peak by",
        f"{100 * (per_mip / fine - 1):+.2f} %, and the ramp record, which runs the same way, carries that too.")
    rows = []
    for row in record.values["rows"]:
        undershoot = row["undershoot_loss_pct"]
        rows.append((f"{row['rate'] / 1e6:g}", f"{row['span_us']:.0f}", f"{row['overlapping']}",
                     f"{row['shift_mv']:+.2f}", f"{row['shift_rms_mv']:.2f}", f"{row['loss_pct']:.2f}",
                     f"{row['spread_pct']:.2f}",
                     "none" if undershoot is None else f"{undershoot:.2f} ({row['undershoot_hits']})"))
    lines += table(["rate (MHz)", "span (us)", "overlapping", "shift (mV)", "shift rms (mV)", "gain loss (%)",
                    "rms spread (%)", "loss 0.2 to 1 us after a hit (%)"], rows)
    largest = max(abs(row["shift_mv"]) for row in record.values["rows"])
    widest = max(row["shift_rms_mv"] for row in record.values["rows"])
    lines += paragraph(
        "The shaper passes no DC, so on average the undershoots that the Rf Cf decay leaves after every hit",
        "cancel the pulses themselves.",
        f"The mean baseline before a hit moves by at most {largest:.2f} mV here, while its rms grows with the rate",
        f"to {widest:.1f} mV.",
        "A hit that arrives 0.2 to 1 us after another sits in that hit's undershoot, and the last column gives",
        "the mean loss of such hits (their number in parentheses).",
        "The figure shows every reading against the time since the hit before.")
    lines += figure_lines(figure, "Gain loss against the hit rate, and every hit's reading against the time "
                          "since the hit before it.")
    return lines


def linearity_text(record):
    lines = section(record.title, "-")
    charges = ", ".join(f"{charge:g}" for charge in LINEARITY_CHARGES)
    lines += paragraph(
        f"Charges of {charges} MIP arrive 5 us apart at 10 pF and tt, once without leakage and once at 5 uA.",
        "The amplitude is the peak above the value at the hit's start.",
        "The deviation is the worst distance from a least-squares line through the charges up to the named top,",
        "in % of the line's value at that top, as in the linearity rows.",
        "The model compresses the shaper and buffer at its output (sh_a2 from a static sweep of the blocks,",
        "sh_a3 from their hits of 1 and 4 MIP), so the deviation is not zero, and beyond 4 MIP the compression",
        "is used beyond its fit.")
    lines += record_facts(record)
    if record.failed:
        return lines
    rows = []
    for label, _ileak in LINEARITY_LEAKAGE:
        values = record.values[label]
        rows.append((label.replace("ua", " uA"), f"{1e3 * values['slope']:.2f}",
                     *(f"{values['deviations'][top]:.3f}" for top in LINEARITY_TOPS)))
    lines += table(["leakage", "slope (mV/MIP)", *(f"up to {top} MIP (%)" for top in LINEARITY_TOPS)], rows)
    amplitude_rows = []
    for index, charge in enumerate(LINEARITY_CHARGES):
        amplitude_rows.append((f"{charge:g}", *(f"{1e3 * record.values[label]['hits'][index][1]:.2f}"
                                                for label, _ileak in LINEARITY_LEAKAGE)))
    lines += paragraph("The amplitudes themselves:")
    lines += table(["charge (MIP)", *(f"{label.replace('ua', ' uA')} (mV)" for label, _ in LINEARITY_LEAKAGE)],
                   amplitude_rows)
    return lines


def enc_text(record, figure):
    lines = section(record.title, "-")
    lines += paragraph(
        "The model noise deck runs ``.noise`` at ``out`` with the leakage's noise copy on, so that the leakage",
        "carries its shot noise, and then the 1 MIP transient with the copy off.",
        "The ENC is the output rms over 1 kHz to 1 GHz divided by the 1 MIP peak per electron, as on the noise",
        "bench. Each corner uses the card fitted at that corner.")
    lines += record_facts(record)
    results = record.values.get("results", {})
    if not results:
        return lines
    columns = [(corner, label) for corner in CORNERS for label, _ileak in ENC_LEAKAGE]
    header = ["Cdet (pF)"] + [f"{corner}, {label.replace('ua', ' uA')}" for corner, label in columns]
    rows = []
    for cdet in ENC_CDET_PF:
        row = [f"{cdet}"]
        for corner, label in columns:
            value = results.get((corner, cdet, label))
            row.append(f"{value[0]:.0f}" if value else "failed")
        rows.append(row)
    lines += paragraph("ENC in electrons rms:") + table(header, rows)
    gain_rows = []
    for corner in CORNERS:
        gains = [value[1] for (case_corner, _cdet, _label), value in results.items() if case_corner == corner]
        if gains:
            gain_rows.append((corner, f"{min(gains):.2f} to {max(gains):.2f}"))
    lines += paragraph("The 1 MIP peaks that scale them, from 2 to 30 pF:")
    lines += table(["corner", "peak (mV)"], gain_rows)
    at_ten = {label: [results[(corner, 10, label)][0] for corner in CORNERS if (corner, 10, label) in results]
              for label, _ileak in ENC_LEAKAGE}
    if all(at_ten.values()):
        lines += paragraph(
            f"At 10 pF the model gives {min(at_ten['0ua']):.0f} to {max(at_ten['0ua']):.0f} e without leakage and",
            f"{min(at_ten['1ua']):.0f} to {max(at_ten['1ua']):.0f} e at 1 uA over the three corners, against 1200 and",
            "1800 e in the ENC rows of the specification, which are judged on the extracted core.")
    lines += figure_lines(figure, "ENC against Cdet at the three corners, without leakage and at 1 uA.")
    return lines


def document(records, fits, commit, today, figures):
    lines = [
        ".. Generated by model/records.py from ``make records``. Edits are lost on the next run.",
        ".. Fit runs: " + ", ".join(f"{fit_run.corner} ({fit_run.date or 'failed'})" for fit_run in fits.values())
        + f", at commit {commit}.",
        "",
    ]
    lines += section("Model records", "=")
    lines += paragraph(
        "The records below are too long to run on the transistors in CI, so they run on the behavioural model",
        "of the channel.",
        "Its parameters come from the block benches through the model bench of the signoff configuration, one",
        "fit per corner, and each record uses the card of the fit named below.",
        f"The records ran on {today} at commit {commit}, with gear integration and at most two ngspice runs at",
        "a time.",
        "A record whose simulation or measure fails is listed as failed with its reason, and ``make records``",
        "then ends with an error.")
    rows = []
    for fit_run in fits.values():
        agreement = f"{fit_run.agreement:.2f} %" if fit_run.agreement is not None else "not read"
        rows.append((fit_run.corner, f"``{relative(fit_run.folder)}``", commit, fit_run.date or "none",
                     agreement if fit_run.card else "failed"))
    lines += table(["corner", "fit run", "commit", "date", "1 MIP peak against transistors"], rows)
    for fit_run in fits.values():
        if fit_run.failure:
            lines += paragraph(f"The fit at {fit_run.corner} failed: {fit_run.failure}")
    texts = {
        "ramp": lambda record: ramp_text(record, figures.get("ramp")),
        "pileup": lambda record: pileup_text(record, figures.get("pileup")),
        "linearity": linearity_text,
        "enc": lambda record: enc_text(record, figures.get("enc")),
    }
    for record in records:
        lines += texts[record.key](record)
    return "\n".join(lines).rstrip() + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="long records on the fitted gyrstrip model")
    parser.add_argument("records", help="folder that holds fit_tt, fit_ss_cold and fit_ff_hot")
    parser.add_argument("--only", action="append", choices=[make.__name__[:-7] for make in RECORDS],
                        help="run these records and print them, without writing the document")
    parser.add_argument("--doc", default=DOC, help="folder for records.rst and its figures")
    options = parser.parse_args(arguments)
    records_folder = os.path.abspath(options.records)
    chosen = options.only or [make.__name__[:-7] for make in RECORDS]

    temperatures = corner_temperatures()
    fits = {corner: FitRun(records_folder, corner) for corner in CORNERS}
    if any(fit_run.card for fit_run in fits.values()) and not os.path.exists(fit.OSDI):
        print(f"records: {fit.OSDI} is missing; make model builds it", file=sys.stderr)
        return 1
    commit = git_commit()
    today = datetime.date.today().isoformat()
    records = run_records(records_folder, fits, temperatures, chosen)

    for record in records:
        state = f"failed: {record.failure}" if record.failed else "done"
        print(f"{record.key}: {state} ({record.seconds:.1f} s of ngspice)")
    if options.only:
        return 1 if any(record.failed for record in records) else 0

    figures = {}
    plots = {"ramp": (plot_ramp, ("tt",)), "pileup": (plot_pileup, ("tt",)), "enc": (plot_enc, CORNERS)}
    for record in records:
        if record.key not in plots:
            continue
        plot, corners = plots[record.key]
        if record.key == "enc" and not record.values.get("results"):
            continue
        if record.key != "enc" and record.failed:
            continue
        path = os.path.join(options.doc, f"record_{record.key}.png")
        plot(record, path, figure_note(fits, corners, commit, today))
        figures[record.key] = path

    with open(os.path.join(options.doc, "records.rst"), "w") as handle:
        handle.write(document(records, fits, commit, today, figures))
    failed = [record.key for record in records if record.failed]
    failed += [f"fit_{corner}" for corner, fit_run in fits.items() if fit_run.failure]
    if failed:
        print(f"records: failed {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
