import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MIP_CHARGE, MeasureError  # noqa: E402

TAU = 48e-9


# Synthetic records

def crrc_record(hits, length, step=0.5e-9, baseline=0.45):
    """CR-RC output (equal constants) and injection current for (start, mip, volts_per_mip) hits."""
    time, vout, current = [], [], []
    steps = int(length / step)
    for k in range(steps + 1):
        moment = k * step
        value = baseline
        injected = 0.0
        for start, mip, volts_per_mip in hits:
            centre = start + 5.5e-9
            if moment > centre:
                x = (moment - centre) / TAU
                value += volts_per_mip * mip * x * math.exp(1 - x)
            amplitude = mip * MIP_CHARGE / 10e-9
            local = moment - start
            if 0 <= local < 1e-9:
                injected = amplitude * local / 1e-9
            elif 1e-9 <= local < 10e-9:
                injected = amplitude
            elif 10e-9 <= local < 11e-9:
                injected = amplitude * (11e-9 - local) / 1e-9
        time.append(moment)
        vout.append(value)
        current.append(injected)
    return time, vout, current


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_transient(path, time, vout, current, extra=None):
    columns = {"time": time, "v(out)": vout, "i(vq)": current}
    columns.update(extra or {})
    write_table(path, columns)


# Pulse

def test_pulse_gain_and_peaking_known_answer(tmp_path):
    time, vout, current = crrc_record([(300e-9, 1.0, 0.050)], 1e-6)
    write_transient(tmp_path / "pulse.dat", time, vout, current)
    figures = dict(post.pulse(str(tmp_path)))
    assert figures["gain_mv_per_mip"] == pytest.approx(50.0, rel=0.002)
    assert figures["peaking_ns"] == pytest.approx(48.0, abs=0.3)


def test_pulse_negative_output_reads_negative(tmp_path):
    time, vout, current = crrc_record([(300e-9, 1.0, -0.050)], 1e-6)
    write_transient(tmp_path / "pulse.dat", time, vout, current)
    figures = dict(post.pulse(str(tmp_path)))
    assert figures["gain_mv_per_mip"] == pytest.approx(-50.0, rel=0.002)


def test_pulse_charge_is_measured_not_assumed(tmp_path):
    time, vout, current = crrc_record([(300e-9, 2.0, 0.050)], 1e-6)
    write_transient(tmp_path / "pulse.dat", time, vout, current)
    assert dict(post.pulse(str(tmp_path)))["gain_mv_per_mip"] == pytest.approx(50.0, rel=0.002)


def test_find_hits_charges_and_centres():
    time, _vout, current = crrc_record([(1e-6, 0.25, 0.05), (3e-6, 4.0, 0.05)], 4e-6)
    hits = measure.find_hits(time, current)
    assert [round(hit[2] / MIP_CHARGE, 3) for hit in hits] == [0.25, 4.0]
    assert hits[0][3] == pytest.approx(1e-6 + 5.5e-9, abs=0.1e-9)


def test_find_hits_ignores_a_standing_probe_current():
    time, _vout, current = crrc_record([(1e-6, 1.0, 0.05)], 2e-6)
    hits = measure.find_hits(time, [value - 0.84e-12 for value in current])
    assert len(hits) == 1
    assert hits[0][0] > 0.9e-6
    assert hits[0][2] / MIP_CHARGE == pytest.approx(1.0, rel=1e-3)


def test_find_hits_refuses_empty_record():
    with pytest.raises(MeasureError):
        measure.find_hits([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0])


# Linearity

def test_linearity_deviation_known_answer():
    charges = [0.25, 0.5, 1, 1.5, 2, 2.5, 3]
    amplitudes = [50.0 * charge for charge in charges]
    assert measure.linearity_deviation(charges, amplitudes) == pytest.approx(0.0, abs=1e-9)
    amplitudes[-1] *= 0.97
    deviation = measure.linearity_deviation(charges, amplitudes)
    assert 1.0 < deviation < 3.0


def linearity_files(folder, compressed):
    for label in ("0ua", "5ua"):
        squeeze = 0.9 if label == compressed else 1.0
        hits = []
        for index, mip in enumerate((0.25, 0.5, 1, 1.5, 2, 2.5, 3, 4)):
            gain = 0.050 * (squeeze if mip >= 3 else 1.0)
            hits.append((1e-6 + 3e-6 * index, mip, gain))
        time, vout, current = crrc_record(hits, 24e-6, step=1e-9)
        write_transient(os.path.join(folder, f"linearity_{label}.dat"), time, vout, current)


@pytest.mark.parametrize("compressed", ["0ua", "5ua"])
def test_linearity_takes_the_worse_leakage(tmp_path, compressed):
    linearity_files(str(tmp_path), compressed)
    figures = dict(post.linearity(str(tmp_path)))
    assert figures[f"deviation_{compressed}_pct"] > 2.0
    other = "5ua" if compressed == "0ua" else "0ua"
    assert figures[f"deviation_{other}_pct"] < 0.1
    assert figures["deviation_pct"] == figures[f"deviation_{compressed}_pct"]


# Settling

def test_settle_time_known_answer():
    time = [k * 1e-7 for k in range(500)]
    values = [0.45 + (0.05 * math.exp(-(t - 10e-6) / 2e-6) if t >= 10e-6 else 0.0) for t in time]
    settle = measure.settle_time(time, values, 0.45, 0.01, 10e-6)
    assert settle == pytest.approx(2e-6 * math.log(5), abs=0.15e-6)


def test_settle_time_skips_excluded_windows():
    time = [k * 1e-7 for k in range(500)]
    values = [0.45 + (0.05 if 30e-6 <= t <= 31e-6 else 0.0) for t in time]
    assert measure.settle_time(time, values, 0.45, 0.01, 10e-6, [(30e-6, 33e-6)]) == 0.0
    assert measure.settle_time(time, values, 0.45, 0.01, 10e-6) == pytest.approx(21e-6, abs=0.15e-6)


def test_baseline_check_hit_mismatch_counts_as_unsettled(tmp_path):
    time, vout, current = crrc_record([(5e-6, 1.0, 0.050), (50e-6, 1.0, 0.040)], 52e-6, step=2e-9)
    leak = [5e-6 if t >= 10e-6 else 0.0 for t in time]
    write_transient(tmp_path / "baseline.dat", time, vout, current, {"i(vleak)": leak})
    figures = dict(post.baseline(str(tmp_path)))
    assert figures["shift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(41.0, abs=0.01)
    assert figures["check_ratio"] == pytest.approx(0.8, rel=0.01)


def test_leakage_fall_settles_from_the_fall(tmp_path):
    time, vout, current = crrc_record([(38e-6, 1.0, 0.050), (65e-6, 1.0, 0.049)], 67e-6, step=2e-9)
    leak = [5e-6 if 10e-6 <= t < 45e-6 else 0.0 for t in time]
    vout = [value + (0.03 * math.exp(-(t - 45e-6) / 2e-6) if t >= 45e-6 else 0.0) for t, value in zip(time, vout)]
    write_transient(tmp_path / "leakage_fall.dat", time, vout, current, {"i(vleak)": leak})
    figures = dict(post.leakage_fall(str(tmp_path)))
    assert figures["settle_us"] == pytest.approx(2.0 * math.log(3), abs=0.01)
    assert figures["check_ratio"] == pytest.approx(0.98, rel=0.01)
    assert figures["shift_mv"] < 0.1


# Loop gain

def probe_data(gm, load_driver, load_return):
    """Tian's two injections on a transconductor loaded at both sides of the break."""
    total = gm + load_driver + load_return
    v1 = (gm + load_return) / total
    i1 = load_return * (v1 - 1)
    v2 = 1 / total
    i2 = load_return * v2
    return v1, i1, v2, i2


def test_tian_recovers_known_loop_gain():
    gm = 10e-3
    for frequency in (1e3, 1e6, 1e8):
        s = 2j * math.pi * frequency
        load_driver = 1 / 10e3 + s * 1e-12
        load_return = 1 / 20e3 + s * 2e-12
        expected = gm / (load_driver + load_return)
        assert measure.tian_loop_gain(*probe_data(gm, load_driver, load_return)) == pytest.approx(expected, rel=1e-9)


def two_pole(frequency, dc_gain, first, second):
    return [dc_gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequency]


def sweep(start, stop, per_decade=100):
    count = int(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def analytic_margin(dc_gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole([middle], dc_gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def test_phase_margin_two_poles_known_answer():
    frequency = sweep(1e3, 1e10)
    gain = two_pole(frequency, 1000, 1e5, 150e6)
    margin = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(analytic_margin(1000, 1e5, 150e6), abs=0.2)
    assert 50 < margin < 75


def test_phase_margin_goes_negative_past_180_degrees():
    frequency = sweep(1e3, 1e10)
    gain = [value / (1 + 1j * f / 2e6) for value, f in zip(two_pole(frequency, 1000, 1e5, 1e6), frequency)]
    assert measure.phase_margin(frequency, gain) < 0


def test_phase_margin_of_inverted_loop_is_not_flattering():
    frequency = sweep(1e3, 1e10)
    gain = [-value for value in two_pole(frequency, 1000, 1e5, 150e6)]
    assert measure.phase_margin(frequency, gain) < 0


def test_phase_margin_refuses_a_loop_that_never_crosses():
    frequency = sweep(1e3, 1e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1e6, 1e9, 1e10))


def write_probe(path, frequency, node, probe, pairs):
    with open(path, "w") as handle:
        handle.write(f"frequency v({node}) v({node}) i({probe}) i({probe})\n")
        for f, (voltage, current) in zip(frequency, pairs):
            handle.write(f"{f:.12e} {voltage.real:.12e} {voltage.imag:.12e} {current.real:.12e} {current.imag:.12e}\n")


def loop_files(folder, poor):
    """Probe records whose loop gains are two-pole loops; the `poor` set has a lower second pole."""
    frequency = sweep(1, 1e10, per_decade=40)
    for loop_name, node, probe, dc_gain in (("preamp", "pre", "vpre_probe", 100), ("comp", "isink", "vcomp_probe", 1e6)):
        for copies in ("moving", "held"):
            second = 20e6 if copies == poor else 200e6
            first = 1e6 if loop_name == "preamp" else 1.0
            voltage_pairs, current_pairs = [], []
            for f in frequency:
                s = 2j * math.pi * f
                gain = two_pole([f], dc_gain, first, second)[0]
                load_driver = 1e-3 + s * 1e-13
                load_return = 2e-3 + s * 1e-13
                gm = gain * (load_driver + load_return)
                v1, i1, v2, i2 = probe_data(gm, load_driver, load_return)
                voltage_pairs.append((v1, i1))
                current_pairs.append((v2, i2))
            write_probe(os.path.join(folder, f"{loop_name}_{copies}_v.dat"), frequency, node, probe, voltage_pairs)
            write_probe(os.path.join(folder, f"{loop_name}_{copies}_i.dat"), frequency, node, probe, current_pairs)


@pytest.mark.parametrize("poor", ["moving", "held"])
def test_loop_reports_the_lower_margin(tmp_path, poor):
    loop_files(str(tmp_path), poor)
    figures = dict(post.loop(str(tmp_path)))
    good = "held" if poor == "moving" else "moving"
    assert figures[f"preamp_pm_{poor}_deg"] < figures[f"preamp_pm_{good}_deg"] - 5
    assert figures["preamp_pm_deg"] == figures[f"preamp_pm_{poor}_deg"]
    assert figures["comp_pm_deg"] == figures[f"comp_pm_{poor}_deg"]


def fast_loop_files(folder, seconds):
    """Fast-path probe records, two-pole loops with the second pole by copies."""
    frequency = sweep(1e3, 1e9, per_decade=40)
    for copies, second in seconds.items():
        voltage_pairs, current_pairs = [], []
        for f in frequency:
            s = 2j * math.pi * f
            gain = two_pole([f], 30, 300e3, second)[0]
            load_driver = 1e-6 + s * 1e-12
            load_return = 2e-6 + s * 20e-12
            v1, i1, v2, i2 = probe_data(gain * (load_driver + load_return), load_driver, load_return)
            voltage_pairs.append((v1, i1))
            current_pairs.append((v2, i2))
        write_probe(os.path.join(folder, f"fast_{copies}_v.dat"), frequency, "isink", "vcomp_probe", voltage_pairs)
        write_probe(os.path.join(folder, f"fast_{copies}_i.dat"), frequency, "isink", "vcomp_probe", current_pairs)


def test_fast_loop_known_answer_and_lower_margin(tmp_path):
    fast_loop_files(str(tmp_path), {"moving": 20e6, "held": 5e6})
    figures = dict(post.fast_loop(str(tmp_path)))
    assert figures["pm_held_deg"] == pytest.approx(analytic_margin(30, 300e3, 5e6), abs=0.3)
    assert figures["pm_moving_deg"] == pytest.approx(analytic_margin(30, 300e3, 20e6), abs=0.3)
    assert figures["pm_deg"] == figures["pm_held_deg"]
    assert 40 < figures["pm_deg"] < 60


def test_fast_loop_without_held_record_fails(tmp_path, capsys):
    fast_loop_files(str(tmp_path), {"moving": 20e6})
    assert post.main(["fast_loop", str(tmp_path)]) == 1
    assert "fast_held_v.dat" in capsys.readouterr().err


# Noise

def test_enc_known_answer():
    assert measure.enc_electrons(1e-3, 0.050) == pytest.approx(480.0)
    with pytest.raises(MeasureError):
        measure.enc_electrons(1e-3, -0.050)


def test_noise_integrates_a_known_spectrum(tmp_path):
    time, vout, current = crrc_record([(300e-9, 1.0, 0.050)], 1e-6)
    write_transient(tmp_path / "noise_pulse.dat", time, vout, current)
    frequency = sweep(1e3, 1e9, per_decade=50)
    corner = 10e6
    density = [1e-6 / math.sqrt(1 + (f / corner) ** 2) for f in frequency]
    write_table(tmp_path / "noise_spectrum.dat", {"frequency": frequency, "onoise_spectrum": density})
    power = 1e-12 * corner * (math.atan(1e9 / corner) - math.atan(1e3 / corner))
    (tmp_path / "noise_contributions.txt").write_text(contributions(math.sqrt(power)))
    figures = dict(post.noise(str(tmp_path)))
    assert figures["noise_uv"] == pytest.approx(1e6 * math.sqrt(power), rel=0.002)
    assert figures["enc_e"] == pytest.approx(math.sqrt(power) / 0.050 * 24000, rel=0.005)
    assert figures["enc_input_device_e"] == pytest.approx(0.8 * figures["enc_e"], rel=0.005)
    assert figures["enc_shaper_e"] == pytest.approx(0.6 * figures["enc_e"], rel=0.005)


def contributions(total, input_share=0.8, shaper_share=0.6):
    """A noise2 listing whose input device and shaper share the total in quadrature."""
    device = total * input_share
    shaper = total * shaper_share
    return "\n".join([
        f"inoise_total = {total / 1e3:.9e}",
        f"onoise_total = {total:.9e}",
        f"onoise_total_n.xchannel.xcore.xpreamp.xm1.nsg13_lv_pmos = {device:.9e}",
        f"onoise_total_n.xchannel.xcore.xpreamp.xm1.nsg13_lv_pmos_idid = {device * 0.6:.9e}",
        f"onoise_total_n.xchannel.xcore.xpreamp.xm1.nsg13_lv_pmos_flicker = {device * 0.8:.9e}",
        f"onoise_total_r.xchannel.xshaper.rload = {shaper:.9e}",
        f"onoise_total_r.xchannel.xshaper.rload_thermal = {shaper:.9e}",
        "",
    ])


def test_noise_contributions_group_by_block():
    total, groups = measure.noise_contributions(contributions(1e-3).splitlines())
    assert total == pytest.approx(1e-3)
    assert groups == pytest.approx({"input_device": 0.8e-3, "shaper": 0.6e-3})


def test_noise_contributions_must_add_up():
    listing = contributions(1e-3).replace("onoise_total = 1.000000000e-03", "onoise_total = 2.000000000e-03")
    with pytest.raises(MeasureError, match="add to"):
        measure.noise_contributions(listing.splitlines())


def test_noise_contributions_refuse_garbled_lines():
    with pytest.raises(MeasureError):
        measure.noise_contributions(["onoise_total = 1e-3", "onoise_total_r.x.r1 = lots", "onoise_total_r.x.r1_thermal = 1e-3"])
    with pytest.raises(MeasureError):
        measure.noise_contributions(["inoise_total = 1e-6"])


def test_noise_without_contributions_fails(tmp_path):
    time, vout, current = crrc_record([(300e-9, 1.0, 0.050)], 1e-6)
    write_transient(tmp_path / "noise_pulse.dat", time, vout, current)
    frequency = sweep(1e3, 1e9, per_decade=50)
    write_table(tmp_path / "noise_spectrum.dat", {"frequency": frequency, "onoise_spectrum": [1e-7] * len(frequency)})
    with pytest.raises(MeasureError, match="cannot read"):
        post.noise(str(tmp_path))


# Missing and garbled input

def test_missing_record_fails(tmp_path, capsys):
    assert post.main(["pulse", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "pulse.dat").write_text("time v(out) i(vq)\n0 0.4 0\n1e-9 nan-ish 0\n2e-9 0.4 0\n")
    assert post.main(["pulse", str(tmp_path)]) == 1
    assert "line 3" in capsys.readouterr().err


def test_short_row_fails(tmp_path):
    (tmp_path / "pulse.dat").write_text("time v(out) i(vq)\n0 0.4 0\n1e-9 0.4\n2e-9 0.4 0\n")
    with pytest.raises(MeasureError):
        post.pulse(str(tmp_path))


def test_missing_column_fails(tmp_path):
    (tmp_path / "pulse.dat").write_text("time v(out)\n0 0.4\n1e-9 0.4\n2e-9 0.4\n")
    with pytest.raises(MeasureError, match="lacks columns"):
        post.pulse(str(tmp_path))


def test_unknown_bench_and_missing_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["nosuchbench"]) == 2
    assert post.main(["pulse"]) == 2


def test_complex_table_header_must_match(tmp_path):
    (tmp_path / "probe.dat").write_text("frequency v(a) v(a)\n1 0 0\n2 0 0\n")
    with pytest.raises(MeasureError):
        measure.read_complex_table(str(tmp_path / "probe.dat"), ["v(pre)"])


def test_phase_wrap_stays_in_range():
    for angle in (-7.0, -math.pi, 0.0, 3.5, 10.0):
        wrapped = measure.phase_wrap(angle)
        assert -math.pi <= wrapped < math.pi
        assert cmath.exp(1j * wrapped) == pytest.approx(cmath.exp(1j * angle))


# Large hit

BIG_A, BIG_B = 7e-6, 17e-6
CHECK_DELAYS = (1e-6, 2e-6, 3e-6, 4e-6)


def large_hit_record(folder, bumps=(), gains=None, shift=0.0, undershoot=0.3, checks_after=BIG_B):
    """A reference hit, 100 MIP hits A and B and 1 MIP checks after B.

    The big pulse undershoots by `undershoot` volts, `bumps` are (delay,
    MIP) bumps after A, `gains` maps each check delay to its gain relative
    to the reference, and `shift` moves out after B.
    """
    gains = gains or {}
    step = 2e-9
    small = [(1e-6, 1.0, 0.050)] + [(checks_after + delay, 1.0, 0.050 * gains.get(delay, 1.0)) for delay in CHECK_DELAYS]
    time, vout, current = crrc_record(small, 24e-6, step=step)
    _time, _vout, big = crrc_record([(BIG_A, 100.0, 0.0), (BIG_B, 100.0, 0.0)], 24e-6, step=step)
    for index, moment in enumerate(time):
        for start in (BIG_A, BIG_B):
            local = moment - start - 5.5e-9
            if local > 0:
                x = local / TAU
                vout[index] += 5.0 * x * math.exp(1 - x)
                vout[index] -= undershoot * (1 - math.exp(-local / 50e-9)) * math.exp(-local / 150e-9)
        for delay, mip in bumps:
            vout[index] += 0.050 * mip * math.exp(-(((moment - BIG_A - delay) / 100e-9) ** 2))
        if moment > BIG_B + 0.2e-6:
            vout[index] += shift
    write_transient(os.path.join(folder, "large_hit.dat"), time, vout, current, {"i(vqbig)": big})


def test_large_hit_clean_recovery(tmp_path):
    large_hit_record(str(tmp_path))
    figures = dict(post.large_hit(str(tmp_path)))
    assert figures["false_pulse_mip"] < 0.01
    assert figures["recovery_us"] == pytest.approx(1.0, abs=1e-6)
    assert figures["reference_mv"] == pytest.approx(50.0, rel=0.002)
    assert figures["check_1000ns_mip"] == pytest.approx(1.0, abs=0.01)
    assert figures["baseline_drift_mv"] < 0.01


@pytest.mark.parametrize("bumps", [((1.5e-6, 0.5), (3e-6, 0.3)), ((1.5e-6, 0.3), (3e-6, 0.5))])
def test_large_hit_false_pulse_is_the_larger_bump(tmp_path, bumps):
    large_hit_record(str(tmp_path), bumps=bumps)
    figures = dict(post.large_hit(str(tmp_path)))
    assert figures["false_pulse_mip"] == pytest.approx(0.5, rel=0.01)
    larger = max(bumps, key=lambda bump: bump[1])
    assert figures["false_pulse_us"] == pytest.approx(1e6 * larger[0] - 0.0055, abs=0.01)


def test_large_hit_undershoot_belongs_to_the_big_pulse(tmp_path):
    # The big pulse returns to the baseline from below, which is no false pulse.
    large_hit_record(str(tmp_path), undershoot=0.6)
    assert dict(post.large_hit(str(tmp_path)))["false_pulse_mip"] < 0.01


def test_large_hit_without_undershoot_fails(tmp_path):
    # A CR-RC pulse alone approaches its baseline from above and never ends.
    large_hit_record(str(tmp_path), undershoot=0.0)
    with pytest.raises(MeasureError, match="never falls back"):
        post.large_hit(str(tmp_path))


@pytest.mark.parametrize("gains, recovery", [
    ({1e-6: 0.7, 2e-6: 0.9}, 3.0),
    ({1e-6: 1.0, 2e-6: 0.9}, 3.0),
    ({1e-6: 0.9, 2e-6: 1.0, 3e-6: 1.04}, 2.0),
    ({1e-6: 1.0, 4e-6: 0.94}, 5.0),
    ({1e-6: 1.0, 4e-6: 1.07}, 5.0),
])
def test_large_hit_recovery_known_answers(tmp_path, gains, recovery):
    large_hit_record(str(tmp_path), gains=gains)
    figures = dict(post.large_hit(str(tmp_path)))
    assert figures["recovery_us"] == pytest.approx(recovery, abs=1e-6)
    assert figures["check_2000ns_mip"] == pytest.approx(gains.get(2e-6, 1.0), abs=0.005)


def test_large_hit_reading_keeps_the_baseline_before_the_big_hit(tmp_path):
    large_hit_record(str(tmp_path), shift=0.004)
    figures = dict(post.large_hit(str(tmp_path)))
    assert figures["check_4000ns_mip"] == pytest.approx(1.08, abs=0.005)
    assert figures["recovery_us"] == pytest.approx(5.0, abs=1e-6)


def test_large_hit_refuses_checks_after_the_first_big_hit(tmp_path):
    large_hit_record(str(tmp_path), checks_after=BIG_A)
    with pytest.raises(MeasureError, match="no check hits after it"):
        post.large_hit(str(tmp_path))


def test_large_hit_needs_the_big_hit_probe(tmp_path, capsys):
    large_hit_record(str(tmp_path))
    with open(tmp_path / "large_hit.dat") as handle:
        lines = [line.split()[:3] for line in handle]
    (tmp_path / "large_hit.dat").write_text("".join(" ".join(row) + "\n" for row in lines))
    assert post.main(["large_hit", str(tmp_path)]) == 1
    assert "i(vqbig)" in capsys.readouterr().err
