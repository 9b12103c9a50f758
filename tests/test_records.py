import math
import os
import re
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import records  # noqa: E402
from measure import MIP_CHARGE, MeasureError  # noqa: E402

TAU = 48e-9
PEAK_DELAY = records.PULSE_CENTRE + TAU


def crrc(moment, start, volts):
    x = (moment - start - records.PULSE_CENTRE) / TAU
    return volts * x * math.exp(1 - x) if x > 0 else 0.0


def injected(moment, start, charge):
    height = charge / records.PULSE_LENGTH
    local = moment - start
    if 0 <= local < 1e-9:
        return height * local / 1e-9
    if 1e-9 <= local < 10e-9:
        return height
    if 10e-9 <= local < 11e-9:
        return height * (11e-9 - local) / 1e-9
    return 0.0


def record_times(starts, length, fine=0.5e-9, coarse=50e-9):
    """Coarse samples between the hits and fine ones for 600 ns from 2 us before each."""
    times = set(numpy.arange(0.0, length, coarse))
    for start in starts:
        times.update(start - 2e-6 + numpy.arange(0.0, 2.6e-6, fine))
    return sorted(moment for moment in times if 0 <= moment <= length)


# Poisson arrivals and their PWL source

def test_arrivals_repeat_for_a_seed():
    first = records.poisson_arrivals(1e6, 400, records.SEED_PILEUP, 10e-6)
    again = records.poisson_arrivals(1e6, 400, records.SEED_PILEUP, 10e-6)
    other = records.poisson_arrivals(1e6, 400, records.SEED_PILEUP + 1, 10e-6)
    assert numpy.array_equal(first, again)
    assert not numpy.allclose(first, other)


def test_arrival_count_spacing_and_rate():
    arrivals = records.poisson_arrivals(2e6, 20000, records.SEED_PILEUP, 10e-6)
    assert len(arrivals) == 20000
    assert arrivals[0] >= 10e-6 + records.MIN_SPACING
    gaps = numpy.diff(arrivals)
    assert gaps.min() >= records.MIN_SPACING
    assert numpy.mean(gaps) == pytest.approx(500e-9, rel=0.02)
    # an exponential tail, not a comb
    assert numpy.std(gaps) == pytest.approx(500e-9 - records.MIN_SPACING, rel=0.05)


def test_arrivals_refuse_a_rate_without_room():
    with pytest.raises(ValueError):
        records.poisson_arrivals(1 / records.MIN_SPACING, 10, 1, 0.0)
    with pytest.raises(ValueError):
        records.poisson_arrivals(1e6, 0, 1, 0.0)


def test_pulse_points_keep_time_rising_and_carry_the_charge():
    arrivals = records.poisson_arrivals(5e6, 400, records.SEED_PILEUP, 10e-6)
    charges = [MIP_CHARGE * (1 + index % 3) for index in range(400)]
    points = records.pulse_points(arrivals, charges)
    times = [moment for moment, _value in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert len(points) == 1 + 4 * 400
    area = [0.0] * 400
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        index = numpy.searchsorted(arrivals, t0, side="right") - 1
        if index >= 0:
            area[index] += 0.5 * (i0 + i1) * (t1 - t0)
    assert area == pytest.approx(charges, rel=1e-9, abs=0)


def test_pulse_points_refuse_overlapping_pulses():
    with pytest.raises(ValueError):
        records.pulse_points([1e-6, 1e-6 + 10e-9], [MIP_CHARGE, MIP_CHARGE])
    with pytest.raises(ValueError):
        records.pulse_points([2e-6, 1e-6], [MIP_CHARGE, MIP_CHARGE])


def test_pwl_source_reads_back():
    points = records.pulse_points([1e-6, 3e-6], [MIP_CHARGE, 2 * MIP_CHARGE])
    text = records.pwl_source("Iq", "0", "qnode", points)
    assert text.startswith("Iq 0 qnode PWL(")
    assert all(line.startswith("+ ") for line in text.splitlines()[1:])
    numbers = [float(field) for field in re.findall(r"[-+]?\d\.\d+e[-+]\d+", text)]
    assert numbers == pytest.approx([value for point in points for value in point], rel=1e-6, abs=1e-30)


# Measures on synthetic records

def test_ramp_points_on_a_known_record():
    starts = [20e-6, 40e-6, 60e-6, 80e-6]
    gains = [0.050, 0.045, 0.055, 0.040]
    drift = 2.0

    def baseline(moment):
        return 0.45 + drift * 1e-3 * moment / 100e-6 + (0.003 if moment > 50e-6 else 0.0)

    time = record_times(starts, 82e-6)
    vout = [baseline(moment) + sum(crrc(moment, start, gain) for start, gain in zip(starts, gains)) for moment in time]
    current = [sum(injected(moment, start, MIP_CHARGE) for start in starts) for moment in time]
    points = records.ramp_points({"time": time, "v(out)": vout, "i(vq)": current}, ramp_time=100e-6, top=5e-6)
    assert len(points) == 4
    for (leakage, level, gain), start, expected in zip(points, starts, gains):
        assert leakage == pytest.approx(5e-6 * start / 100e-6, rel=1e-3)
        assert level == pytest.approx(baseline(start - 0.525e-6), abs=20e-6)
        assert gain == pytest.approx(1e3 * expected, rel=2e-3)


def test_pileup_figures_on_a_known_record():
    quiet = 0.40
    offset = -0.002
    starts = [12e-6, 14e-6, 14.03e-6, 14.6e-6, 20e-6]
    volts = [0.050, 0.050, 0.050, 0.040, 0.060]

    def vout(moment):
        level = quiet + (offset if moment > 11e-6 else 0.0)
        return level + sum(crrc(moment, start, value) for start, value in zip(starts, volts))

    time = record_times(starts, 21e-6)
    table = {"time": time, "v(out)": [vout(moment) for moment in time]}
    figures = records.pileup_figures(table, starts, quiet, 0.050, PEAK_DELAY)
    readings = numpy.array([vout(start + PEAK_DELAY) - quiet for start in starts]) / 0.050
    shifts = numpy.array([vout(start - records.PILEUP_LEAD) - quiet for start in starts])
    assert figures["loss_pct"] == pytest.approx(100 * (1 - readings.mean()), abs=0.01)
    assert figures["spread_pct"] == pytest.approx(100 * readings.std(), abs=0.01)
    assert figures["shift_mv"] == pytest.approx(1e3 * shifts.mean(), abs=1e-3)
    assert figures["shift_rms_mv"] == pytest.approx(1e3 * shifts.std(), abs=1e-3)
    # the pair 30 ns apart overlaps, the hit 0.57 us after it sits in the undershoot
    assert figures["overlapping"] == 2
    assert figures["undershoot_hits"] == 1
    assert figures["ratios"][0] == pytest.approx(1 + offset / 0.050, abs=1e-4)
    assert figures["ratios"][2] > 1.5
    assert figures["ratios"][3] < 0.8


def test_pileup_figures_refuse_a_negative_reference():
    table = {"time": [0.0, 1e-6, 2e-6], "v(out)": [0.4, 0.4, 0.4]}
    with pytest.raises(MeasureError):
        records.pileup_figures(table, [1e-6], 0.4, -0.05, PEAK_DELAY)


def test_linearity_tops_see_only_their_charges():
    charges = list(records.LINEARITY_CHARGES)
    straight = [(charge, 0.05 * charge, 0.0, 0.0) for charge in charges]
    bent = [(charge, 0.05 * charge * (0.97 if charge == 6 else 1.0), 0.0, 0.0) for charge in charges]
    deviations, slope = records.linearity_figures(straight)
    assert slope == pytest.approx(0.05)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in deviations.values())
    deviations, _slope = records.linearity_figures(bent)
    assert deviations[3] == pytest.approx(0.0, abs=1e-9)
    assert deviations[4] == pytest.approx(0.0, abs=1e-9)
    assert deviations[6] > 1.0


# Model card

def test_card_is_read(tmp_path):
    path = tmp_path / "model_card.spice"
    path.write_text("* gyrstrip model card fitted at tt\n.model gyrstrip_fit gyrstrip a0=768 c1=2.01e-11 cf=3e-13\n")
    assert records.read_card(str(path)).startswith(".model gyrstrip_fit gyrstrip a0=768")


def test_missing_or_garbled_card_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.read_card(str(tmp_path / "absent.spice"))
    path = tmp_path / "model_card.spice"
    path.write_text("* gyrstrip model card fitted at tt\n")
    with pytest.raises(MeasureError):
        records.read_card(str(path))
    path.write_text(".model gyrstrip_fit gyrstrip\n")
    with pytest.raises(MeasureError):
        records.read_card(str(path))


def test_records_without_cards_fail_and_say_so(tmp_path):
    documents = tmp_path / "doc"
    documents.mkdir()
    assert records.main([str(tmp_path / "empty"), "--doc", str(documents)]) == 1
    text = (documents / "records.rst").read_text()
    assert text.startswith(".. Generated by model/records.py from ``make records``")
    assert text.count("The record failed") == 4
    assert "The fit at ss_cold failed" in text
    assert not list(documents.glob("*.png"))
