import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import post  # noqa: E402
from measure import MIP_CHARGE, MeasureError  # noqa: E402

TAU = 48e-9
GAIN = 0.050
BASELINE = 0.45
LONE, FIRST, SECOND = 2e-6, 40e-6, 40.3e-6


def pulse(moment, centre, tau=TAU):
    x = (moment - centre) / tau
    return x * math.exp(1 - x) if x > 0 else 0.0


def charge_current(moment, start):
    amplitude = MIP_CHARGE / 10e-9
    local = moment - start
    if 0 <= local < 1e-9:
        return amplitude * local / 1e-9
    if 1e-9 <= local < 10e-9:
        return amplitude
    if 10e-9 <= local < 11e-9:
        return amplitude * (11e-9 - local) / 1e-9
    return 0.0


def shape(moment, starts, dips):
    """CR-RC pulses from each start, and slow dips (depth, delay) after the lone hit."""
    value = BASELINE
    for start in starts:
        value += GAIN * pulse(moment, start + 5.5e-9)
    for depth, delay in dips:
        value -= depth * pulse(moment, LONE + 5.5e-9, delay)
    return value


def write_record(path, starts=(LONE, FIRST, SECOND), dips=((1e-3, 1e-6),), length=41e-6):
    times = [k * 2e-9 for k in range(int(length / 2e-9) + 1)]
    # fine steps around each hit, as ngspice takes them at the breakpoints
    for start in starts:
        times += [start + k * 0.25e-9 for k in range(1, 400)]
    times = sorted(set(times))
    with open(path, "w") as handle:
        handle.write("time v(out) i(vq) v(xchannel.sh)\n")
        for moment in times:
            current = sum(charge_current(moment, start) for start in starts)
            handle.write(f"{moment:.12e} {shape(moment, starts, dips):.12e} {current:.12e} 0.66\n")


def expected(dips):
    peak = shape(LONE + 5.5e-9 + TAU, [LONE], dips) - BASELINE
    scan = [LONE + 100e-9 + k * 5e-9 for k in range(int(30e-6 / 5e-9))]
    deepest = max(BASELINE - min(shape(moment, [LONE], dips) for moment in scan), 0.0)
    second = shape(SECOND + 5.5e-9 + TAU, [FIRST, SECOND], ()) - BASELINE
    return 100 * deepest / peak, second / peak


def test_known_undershoot_and_pair(tmp_path):
    write_record(tmp_path / "pileup.dat")
    figures = dict(post.pileup(str(tmp_path)))
    undershoot, ratio = expected(((1e-3, 1e-6),))
    assert undershoot == pytest.approx(2.0, abs=0.05)
    assert figures["undershoot_pct"] == pytest.approx(undershoot, rel=0.01)
    # The first hit of the pair still adds 1.4 % of its peak 348 ns after its
    # centre, and the lone peak is 0.12 mV down on the dip's start.
    peak = GAIN * (1 - 0.02 * 0.048 * math.exp(0.952))
    assert ratio == pytest.approx((1 + 7.25 * math.exp(-6.25)) * GAIN / peak, abs=0.0005)
    assert figures["pair_ratio"] == pytest.approx(ratio, abs=0.0005)
    assert figures["pair_error_pct"] == pytest.approx(100 * (ratio - 1), abs=0.05)
    assert figures["peaking_ns"] == pytest.approx(48.0, abs=0.5)
    assert figures["shaper_node_v"] == pytest.approx(0.66)


@pytest.mark.parametrize("dips", [((1e-3, 0.5e-6), (0.5e-3, 3e-6)), ((0.5e-3, 0.5e-6), (1e-3, 3e-6))])
def test_deepest_dip_in_either_order(tmp_path, dips):
    write_record(tmp_path / "pileup.dat", dips=dips)
    figures = dict(post.pileup(str(tmp_path)))
    assert figures["undershoot_pct"] == pytest.approx(expected(dips)[0], rel=0.01)
    assert figures["undershoot_pct"] > 1.9


def test_overshoot_is_no_undershoot(tmp_path):
    write_record(tmp_path / "pileup.dat", dips=((-1e-3, 1e-6),))
    assert dict(post.pileup(str(tmp_path)))["undershoot_pct"] == 0.0


def test_negative_pulse_fails(tmp_path):
    path = tmp_path / "pileup.dat"
    write_record(path)
    lines = path.read_text().splitlines()
    flipped = [lines[0]]
    for line in lines[1:]:
        time, vout, current, node = line.split()
        flipped.append(f"{time} {2 * BASELINE - float(vout):.12e} {current} {node}")
    path.write_text("\n".join(flipped) + "\n")
    with pytest.raises(MeasureError):
        post.pileup(str(tmp_path))


def test_pair_on_an_unsettled_tail_fails(tmp_path):
    write_record(tmp_path / "pileup.dat", dips=((1e-3, 20e-6),))
    with pytest.raises(MeasureError):
        post.pileup(str(tmp_path))


def test_missing_pair_fails(tmp_path):
    write_record(tmp_path / "pileup.dat", starts=(LONE, FIRST))
    with pytest.raises(MeasureError):
        post.pileup(str(tmp_path))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        post.pileup(str(tmp_path))
    path = tmp_path / "pileup.dat"
    write_record(path)
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        post.pileup(str(tmp_path))


def test_command_line_fails_without_record(tmp_path):
    assert post.main(["pileup", str(tmp_path)]) == 1
