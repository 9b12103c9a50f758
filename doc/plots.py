"""Datasheet curves of gyrstrip from one signoff run folder."""

import cmath
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

DOC = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(DOC), "tools"))

import post  # noqa: E402
from measure import (  # noqa: E402
    MeasureError,
    find_hits,
    linear_fit,
    read_complex_table,
    tian_loop_gain,
    value_at,
)

SOURCE = "transistors, extracted core"
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLOURS = {"tt": "C0", "ss_cold": "C2", "ff_hot": "C3"}
CDET_COLOURS = {5: "C0", 10: "C1", 20: "C3"}
LIGHT = 0.35
CORNER_STYLES = {"tt": ("-", 1.0, 1.3), "ss_cold": ("--", LIGHT, 1.0), "ff_hot": (":", LIGHT, 1.2)}
CORNER_LEGEND = [("tt", "-", 1.0), ("ss_cold", "--", LIGHT + 0.2), ("ff_hot", ":", LIGHT + 0.2)]
LINEARITY_FIT_TOP = 3.2
LOOPS = (("preamp", "pre", "vpre_probe", "Preamplifier loop"),
         ("comp", "isink", "vcomp_probe", "Compensation loop"))
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
MODEL_ENC = re.compile(r"^enc_(model|transistors)_(\d+(?:\.\d+)?)p_(\d+)ua_e$")


class PlotError(Exception):
    pass


# Reading the run

def case_folder(run, bench, case):
    folder = os.path.join(run, "spec", bench, case)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder} is missing")
    return folder


def read_transient(folder, name, columns):
    table = post.transient(folder, name, columns)
    return {key: np.array(values) for key, values in table.items()}


def read_figures(path):
    """The `name = value` lines of a bench log, as a dict of floats."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise PlotError(f"{path} line {number}: {line.strip()!r} has no number") from error
    return figures


def case_figures(folder):
    # post.log wins where both logs name a figure
    paths = [os.path.join(folder, name) for name in ("post.log", "run.log", "command.log")]
    present = [path for path in paths if os.path.exists(path)]
    if not present:
        raise PlotError(f"{folder} has no post.log, run.log or command.log")
    figures = {}
    for path in reversed(present):
        figures.update(read_figures(path))
    return figures


def single_hit(table, path):
    hits = find_hits(list(table["time"]), list(table["i(vq)"]))
    if len(hits) != 1:
        raise PlotError(f"{path}: expected one hit, found {len(hits)}")
    return hits[0]


def pulse_shape(folder):
    """Time from the charge's centre (s) and out above its baseline (V) for the record's one hit."""
    table = read_transient(folder, "pulse.dat", ("v(out)", "i(vq)"))
    start, _end, _charge, centre = single_hit(table, os.path.join(folder, "pulse.dat"))
    baseline = value_at(list(table["time"]), list(table["v(out)"]), start)
    return table["time"] - centre, table["v(out)"] - baseline


def linearity_points(folder, name):
    hits = post.hit_amplitudes(post.transient(folder, name))
    if len(hits) != 8:
        raise PlotError(f"{os.path.join(folder, name)}: expected eight hits, found {len(hits)}")
    return np.array([hit[0] for hit in hits]), np.array([hit[1] for hit in hits])


def leakage_step_time(table, path):
    stepped = np.nonzero(table["i(vleak)"] > 2.5e-6)[0]
    if len(stepped) == 0:
        raise PlotError(f"{path}: the leakage never steps")
    return table["time"][stepped[0]]


def ramp_end_time(table, path):
    supply = table["v(board)"]
    if supply.max() <= 0:
        raise PlotError(f"{path}: the supply never rises")
    return table["time"][np.nonzero(supply >= 0.999 * supply.max())[0][0]]


def loop_gain(folder, prefix, node, probe):
    names = [f"v({node})", f"i({probe})"]
    frequency, voltage_run = read_complex_table(os.path.join(folder, f"{prefix}_v.dat"), names)
    frequency_i, current_run = read_complex_table(os.path.join(folder, f"{prefix}_i.dat"), names)
    if frequency != frequency_i:
        raise PlotError(f"{folder}: {prefix}_v.dat and {prefix}_i.dat were swept differently")
    gain = [tian_loop_gain(voltage_run[names[0]][k], voltage_run[names[1]][k],
                           current_run[names[0]][k], current_run[names[1]][k])
            for k in range(len(frequency))]
    return np.array(frequency), np.array(gain)


def loop_phase(gain):
    """Phase in degrees, unwrapped and read like the phase margin in tools/measure.py.

    The phase at the largest gain ahead of the first unity crossing lies in
    (-270, 90], so the margin is the distance of the crossing above -180.
    """
    phase = np.degrees(np.unwrap(np.angle(gain)))
    magnitude = np.abs(gain)
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    end = falling[0] + 1 if len(falling) else len(gain)
    anchor = int(np.argmax(magnitude[:end]))
    wrapped = math.degrees(cmath.phase(gain[anchor]))
    if wrapped > 90:
        wrapped -= 360
    return phase + (wrapped - phase[anchor])


def case_cdet(case):
    match = re.search(r"cdet_(\d+(?:\.\d+)?)p", case)
    if not match:
        raise PlotError(f"case {case} names no detector capacitance")
    return float(match.group(1))


def enc_points(run):
    """(source label, cdet in pF, ENC in e) for every ENC that the run printed."""
    points = []
    for corner in CORNERS:
        for leakage, label in (("0", "0 uA"), ("1u", "1 uA")):
            case = f"{corner}_cdet_10p_ileak_{leakage}"
            folder = case_folder(run, "noise", case)
            figures = case_figures(folder)
            if "enc_e" not in figures:
                raise PlotError(f"{folder}: no enc_e line in post.log or run.log")
            points.append((f"noise bench, {corner}, {label}", case_cdet(case), figures["enc_e"]))

    model = os.path.join(run, "spec", "model_noise")
    if not os.path.isdir(model):
        return points
    cases = sorted(name for name in os.listdir(model) if os.path.isdir(os.path.join(model, name)))
    if not cases:
        raise PlotError(f"{model} holds no cases")
    for case in cases:
        folder = os.path.join(model, case)
        found = []
        for name, value in case_figures(folder).items():
            match = MODEL_ENC.match(name)
            if match:
                source, cdet, leakage = match.groups()
                found.append((f"{source}, {case}, {leakage} uA", float(cdet), value))
        if not found:
            raise PlotError(f"{folder}: no enc_model_ or enc_transistors_ lines in its logs")
        points.extend(sorted(found))
    return points


def read_run(run):
    curves = {"pulse": {}, "linearity": {}, "baseline": {}, "startup": {}, "loop": {}}

    for corner in CORNERS:
        for cdet in (5, 10, 20):
            folder = case_folder(run, "pulse", f"{corner}_cdet_{cdet}p")
            curves["pulse"][corner, cdet] = pulse_shape(folder)

    for corner in CORNERS:
        folder = case_folder(run, "linearity", corner)
        for leakage, name in ((0, "linearity_0ua.dat"), (5, "linearity_5ua.dat")):
            curves["linearity"][corner, leakage] = linearity_points(folder, name)

    for corner in CORNERS:
        for cdet in (5, 20):
            folder = case_folder(run, "baseline", f"{corner}_cdet_{cdet}p")
            table = read_transient(folder, "baseline.dat", ("v(out)", "i(vq)", "i(vleak)"))
            step = leakage_step_time(table, os.path.join(folder, "baseline.dat"))
            curves["baseline"][corner, cdet] = (table["time"], table["v(out)"], step)

    for corner in CORNERS:
        for leakage, suffix in ((0, "0"), (5, "5u")):
            folder = case_folder(run, "startup", f"{corner}_ileak_{suffix}")
            table = read_transient(folder, "startup_ramp.dat", ("v(out)", "i(vq)", "v(board)"))
            ramp_end = ramp_end_time(table, os.path.join(folder, "startup_ramp.dat"))
            curves["startup"][corner, leakage] = (table["time"], table["v(out)"], ramp_end)

    for cdet in (5, 20):
        for leakage, suffix in ((0, "0"), (5, "5u")):
            folder = case_folder(run, "loop", f"tt_cdet_{cdet}p_ileak_{suffix}")
            for loop, node, probe, _title in LOOPS:
                for copies in ("held", "moving"):
                    curves["loop"][loop, cdet, leakage, copies] = loop_gain(folder, f"{loop}_{copies}", node, probe)

    curves["enc"] = enc_points(run)
    curves["model_noise"] = os.path.isdir(os.path.join(run, "spec", "model_noise"))
    return curves


# Drawing

def new_figure(title, run_name, rows=1, columns=1, source=SOURCE, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(6, 4), dpi=100, **options)
    figure.suptitle(title, x=0.01, y=0.985, ha="left", fontsize=9.5)
    figure.text(0.99, 0.985, f"{run_name}\n{source}", ha="right", va="top", fontsize=6.5, color="0.35")
    return figure, axes


def save(figure, name):
    # Antialiased lines made an RGBA loop gain figure 61 kB, so every figure
    # is stored with a palette of 256 colours, which looks the same.
    figure.canvas.draw()
    picture = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    plt.close(figure)
    path = os.path.join(DOC, name)
    picture.quantize(colors=256, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    return path


def style_handles(styles):
    return [Line2D([], [], color="0.3", linestyle=style, alpha=alpha, label=label)
            for label, style, alpha in styles]


def plot_pulse(curves, run_name):
    figure, axes = new_figure("1 MIP pulse at out", run_name)
    for (corner, cdet), (time, height) in curves["pulse"].items():
        style, alpha, width = CORNER_STYLES[corner]
        axes.plot(1e9 * time, 1e3 * height, color=CDET_COLOURS[cdet], linestyle=style, alpha=alpha, linewidth=width)
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlim(-100, 650)
    axes.set_xlabel("time from the charge's centre (ns)")
    axes.set_ylabel("out above baseline (mV)")
    handles = [Line2D([], [], color=CDET_COLOURS[cdet], label=f"{cdet} pF") for cdet in (5, 10, 20)]
    handles += style_handles(CORNER_LEGEND)
    axes.legend(handles=handles, fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    return save(figure, "pulse.png")


def plot_linearity(curves, run_name):
    figure, (peak_axes, deviation_axes) = new_figure(
        "Peak against charge, 10 pF", run_name, rows=2, sharex=True, gridspec_kw={"height_ratios": (3, 2)})
    for (corner, leakage), (charges, peaks) in curves["linearity"].items():
        colour = CORNER_COLOURS[corner]
        fitted = charges < LINEARITY_FIT_TOP
        slope, offset = linear_fit(list(charges[fitted]), list(peaks[fitted]))
        full_scale = slope * charges[fitted].max() + offset
        deviation = 100 * (peaks - (slope * charges + offset)) / full_scale
        marker, fill = ("o", colour) if leakage == 0 else ("s", "none")
        style = "-" if leakage == 0 else "--"
        peak_axes.plot(charges, 1e3 * peaks, marker=marker, markerfacecolor=fill, color=colour,
                       linestyle=style, linewidth=0.8, markersize=4)
        deviation_axes.plot(charges[fitted], deviation[fitted], marker=marker, markerfacecolor=fill,
                            color=colour, linestyle=style, linewidth=0.8, markersize=4)
        deviation_axes.plot(charges[~fitted], deviation[~fitted], marker=marker, markerfacecolor=fill,
                            color=colour, linestyle="none", markersize=4)
    deviation_axes.axhline(0, color="0.6", linewidth=0.6)
    deviation_axes.text(0.01, 0.06, "line fitted from 0.25 to 3 MIP, 4 MIP against its extension",
                        transform=deviation_axes.transAxes, fontsize=6.5, color="0.35")
    peak_axes.set_ylabel("peak at out (mV)")
    deviation_axes.set_ylabel("deviation (%)")
    deviation_axes.set_xlabel("charge (MIP, 1 MIP = 24,000 e)")
    handles = [Line2D([], [], color=CORNER_COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", marker="o", label="0 uA"),
                Line2D([], [], color="0.3", marker="s", markerfacecolor="none", linestyle="--", label="5 uA")]
    peak_axes.legend(handles=handles, fontsize=7, loc="upper left")
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    return save(figure, "linearity.png")


def plot_transient_set(curves, key, colours, handles, styles, title, marker_label, name, run_name):
    figure, axes = new_figure(title, run_name)
    for case, (time, out, moment) in curves[key].items():
        style, alpha, width = styles(case)
        axes.plot(1e6 * time, out, color=colours[case], linestyle=style, alpha=alpha, linewidth=width)
    moments = sorted({round(1e6 * moment, 3) for _time, _out, moment in curves[key].values()})
    for moment in moments:
        axes.axvline(moment, color="0.5", linewidth=0.7, linestyle=":")
    axes.text(moments[-1], 0.98, f" {marker_label}", transform=axes.get_xaxis_transform(),
              va="top", fontsize=7, color="0.35")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out (V)")
    axes.set_ylim(bottom=0)
    axes.legend(handles=handles, fontsize=7, loc="upper right", ncol=2)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    return save(figure, name)


def plot_baseline(curves, run_name):
    colours = {(corner, cdet): CDET_COLOURS[cdet] for corner in CORNERS for cdet in (5, 20)}

    def styles(case):
        return CORNER_STYLES[case[0]]

    handles = [Line2D([], [], color=CDET_COLOURS[cdet], label=f"{cdet} pF") for cdet in (5, 20)]
    handles += style_handles(CORNER_LEGEND)
    return plot_transient_set(curves, "baseline", colours, handles, styles,
                              "Leakage step from 0 to 5 uA, with 1 MIP check hits", "step",
                              "baseline.png", run_name)


def plot_startup(curves, run_name):
    colours = {(corner, leakage): CORNER_COLOURS[corner] for corner in CORNERS for leakage in (0, 5)}

    def styles(case):
        return ("-", 1.0, 1.1) if case[1] == 0 else ("--", 0.8, 1.1)

    handles = [Line2D([], [], color=CORNER_COLOURS[corner], label=corner) for corner in CORNERS]
    handles += style_handles([("0 uA", "-", 1.0), ("5 uA", "--", 0.8)])
    return plot_transient_set(curves, "startup", colours, handles, styles,
                              "Supply ramp of 10 us, 10 pF, with 1 MIP check hits", "ramp end",
                              "startup.png", run_name)


def plot_loop_gain(curves, run_name):
    figure, axes = new_figure("Loop gain by Tian's method, tt", run_name, rows=2, columns=2, sharex="col")
    colours = {(5, 0): "C0", (20, 0): "C1", (5, 5): "C2", (20, 5): "C3"}
    for column, (loop, _node, _probe, title) in enumerate(LOOPS):
        magnitude_axes, phase_axes = axes[0, column], axes[1, column]
        for (name, cdet, leakage, copies), (frequency, gain) in curves["loop"].items():
            if name != loop:
                continue
            style = "-" if copies == "held" else "--"
            colour = colours[cdet, leakage]
            magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, linestyle=style, linewidth=1)
            phase_axes.semilogx(frequency, loop_phase(gain), color=colour, linestyle=style, linewidth=1)
        magnitude_axes.axhline(0, color="0.5", linewidth=0.6)
        phase_axes.axhline(-180, color="0.5", linewidth=0.6)
        magnitude_axes.set_title(title, fontsize=8.5)
        magnitude_axes.set_ylabel("gain (dB)")
        phase_axes.set_ylabel("phase (deg)")
        phase_axes.set_xlabel("frequency (Hz)")
        phase_axes.set_yticks(range(-360, 181, 90))
        phase_axes.set_ylim(-360, 180)
    axes[1, 1].text(0.03, 0.05, "5 and 20 pF coincide", transform=axes[1, 1].transAxes,
                    fontsize=6.5, color="0.35")
    handles = [Line2D([], [], color=colours[cdet, leakage], label=f"{cdet} pF, {leakage} uA")
               for leakage in (0, 5) for cdet in (5, 20)]
    handles += style_handles([("others held", "-", 1.0), ("others moving", "--", 1.0)])
    axes[0, 1].legend(handles=handles, fontsize=6, loc="lower left")
    figure.tight_layout(rect=(0, 0, 1, 0.93), h_pad=0.3, w_pad=0.8)
    return save(figure, "loop_gain.png")


def plot_enc(curves, run_name):
    source = f"{SOURCE}, and the model" if curves["model_noise"] else SOURCE
    figure, axes = new_figure("ENC against detector capacitance", run_name, source=source)
    series = {}
    for label, cdet, enc in curves["enc"]:
        # the model noise bench repeats the noise bench's transistor points
        if curves["model_noise"] and label.startswith("noise bench"):
            continue
        series.setdefault(label, []).append((cdet, enc))
    for label, points in series.items():
        points.sort()
        corner = next((corner for corner in CORNERS if re.search(rf"\b{corner}\b", label)), None)
        colour = CORNER_COLOURS.get(corner, "0.3")
        marker, fill = ("s", "none") if label.endswith("1 uA") else ("o", colour)
        style = "-" if len(points) > 1 else "none"
        if label.startswith("model"):
            marker, style = ".", "--"
        axes.plot([point[0] for point in points], [point[1] for point in points], color=colour,
                  marker=marker, markerfacecolor=fill, linestyle=style, linewidth=1, label=label)
    if not curves["model_noise"]:
        axes.text(0.02, 0.04, "No model noise bench in this run: noise bench points at 10 pF only",
                  transform=axes.transAxes, fontsize=7, color="0.35")
    axes.set_xlim(0, max(25, 1.1 * max(cdet for _label, cdet, _enc in curves["enc"])))
    axes.set_ylim(bottom=0)
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e rms)")
    axes.legend(fontsize=6, loc="lower right", ncol=2)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    return save(figure, "enc_cdet.png")


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 doc/plots.py RUN_FOLDER RUN_NAME", file=sys.stderr)
        return 2
    run, run_name = arguments
    if not os.path.isdir(os.path.join(run, "spec")):
        print(f"plots.py: {run} is not a signoff run folder (no spec/ in it)", file=sys.stderr)
        return 1

    # Every record is read before the first figure is written, so a bad run
    # leaves the figures of the previous one whole.
    try:
        curves = read_run(run)
    except (PlotError, MeasureError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    plt.rcParams.update({"font.size": 7.5, "axes.grid": True, "grid.color": "0.9", "grid.linewidth": 0.6})
    for plot in (plot_pulse, plot_linearity, plot_baseline, plot_startup, plot_loop_gain, plot_enc):
        path = plot(curves, run_name)
        print(f"{path}: {os.path.getsize(path) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
