import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MIP_CHARGE, MeasureError  # noqa: E402

TAU = 48e-9
STEP = 2e-9
LENGTH = 30e-6
HIT = 14e-6
EDGES = {"vdd_pre": 18e-6, "vdd": 22e-6, "vss": 26e-6}


def pulse(moment, start, amplitude):
    """CR-RC pulse of the given peak, one TAU after `start`."""
    if moment <= start:
        return 0.0
    x = (moment - start) / TAU
    return amplitude * x * math.exp(1 - x)


def ramp(moment, start, size, edge=10e-9):
    if moment <= start:
        return 0.0
    return size * min(1.0, (moment - start) / edge)


def supply_record(responses, sizes=None, edges=None, hit=HIT, gain=0.050, out_follows_vss=True):
    """A supply_rejection record: one 1 MIP hit, then a step on each path with its response at out.

    `responses` maps each path to a list of (delay, peak) lobes in volts.
    """
    sizes = {"vdd_pre": 1e-3, "vdd": 1e-3, "vss": 1e-3, **(sizes or {})}
    edges = {**EDGES, **(edges or {})}
    columns = {name: [] for name in ("time", *post.SUPPLY_COLUMNS)}
    for k in range(int(LENGTH / STEP) + 1):
        moment = k * STEP
        ground = ramp(moment, edges["vss"], sizes["vss"])
        out = 0.45 + pulse(moment, hit + 5.5e-9, gain)
        for path, lobes in responses.items():
            for delay, peak in lobes:
                out += pulse(moment, edges[path] + delay, peak)
        first = round(hit / STEP)
        current = MIP_CHARGE / 10e-9 if first < k <= first + round(10e-9 / STEP) else 0.0
        columns["time"].append(moment)
        columns["v(out)"].append(out + (ground if out_follows_vss else 0.0))
        columns["v(vss)"].append(ground)
        columns["i(vq)"].append(current)
        columns["v(board_dec)"].append(1.2)
        columns["v(board_pre)"].append(1.2 + ramp(moment, edges["vdd_pre"], sizes["vdd_pre"]))
        columns["v(board_vdd)"].append(1.2 + ramp(moment, edges["vdd"], sizes["vdd"]))
        columns["v(board_vss)"].append(ground)
    return columns


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def both_returns(folder, pre_return, vss_return):
    write(os.path.join(folder, "supply_pre_return.dat"), pre_return)
    write(os.path.join(folder, "supply_vss_return.dat"), vss_return)


KNOWN = {"vdd_pre": [(20e-9, -5e-3)], "vdd": [(0.0, 3e-3)], "vss": [(10e-9, 2e-3)]}


def test_known_answer_for_each_path_and_return(tmp_path):
    large = {"vdd_pre": [(20e-9, -0.15)], "vdd": [(0.0, 3e-3)], "vss": [(10e-9, 0.12)]}
    both_returns(str(tmp_path), supply_record(KNOWN), supply_record(large))
    figures = dict(post.supply_rejection(str(tmp_path)))
    assert figures["gain_mv_per_mip"] == pytest.approx(50.0, rel=0.002)
    assert figures["vdd_pre_mip_per_mv"] == pytest.approx(0.10, rel=0.01)
    assert figures["vdd_mip_per_mv"] == pytest.approx(0.06, rel=0.01)
    assert figures["vss_mip_per_mv"] == pytest.approx(0.04, rel=0.01)
    assert figures["vss_return_vdd_pre_mip_per_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["vss_return_vss_mip_per_mv"] == pytest.approx(2.4, rel=0.01)


def test_step_size_is_read_from_the_board(tmp_path):
    record = supply_record(KNOWN, sizes={"vdd_pre": 2e-3, "vss": -1e-3})
    both_returns(str(tmp_path), record, record)
    figures = dict(post.supply_rejection(str(tmp_path)))
    assert figures["vdd_pre_mip_per_mv"] == pytest.approx(0.05, rel=0.01)
    assert figures["vss_mip_per_mv"] == pytest.approx(0.04, rel=0.01)


def test_out_is_read_against_the_vss_pin(tmp_path):
    quiet = {"vdd_pre": [(0.0, 1e-3)], "vdd": [(0.0, 1e-3)], "vss": [(0.0, 0.0)]}
    record = supply_record(quiet)
    both_returns(str(tmp_path), record, record)
    figures = dict(post.supply_rejection(str(tmp_path)))
    assert figures["vss_mip_per_mv"] < 1e-3
    record = supply_record(quiet, out_follows_vss=False)
    both_returns(str(tmp_path), record, record)
    assert dict(post.supply_rejection(str(tmp_path)))["vss_mip_per_mv"] == pytest.approx(0.02, rel=0.01)


@pytest.mark.parametrize("lobes", [[(0.0, 2e-3), (300e-9, -4e-3)], [(0.0, -4e-3), (300e-9, 2e-3)]])
def test_the_larger_lobe_counts_in_either_order(tmp_path, lobes):
    record = supply_record({**KNOWN, "vdd": lobes})
    both_returns(str(tmp_path), record, record)
    assert dict(post.supply_rejection(str(tmp_path)))["vdd_mip_per_mv"] == pytest.approx(0.08, rel=0.02)


def test_a_path_that_never_steps_fails(tmp_path):
    record = supply_record(KNOWN, sizes={"vdd": 0.0})
    both_returns(str(tmp_path), record, record)
    with pytest.raises(MeasureError, match="never steps"):
        post.supply_rejection(str(tmp_path))


def test_a_hit_after_the_steps_fails(tmp_path):
    record = supply_record(KNOWN, hit=17e-6)
    both_returns(str(tmp_path), record, record)
    with pytest.raises(MeasureError, match="settle before"):
        post.supply_rejection(str(tmp_path))


def test_steps_too_close_fail(tmp_path):
    record = supply_record(KNOWN, edges={"vdd": 19e-6})
    both_returns(str(tmp_path), record, record)
    with pytest.raises(MeasureError, match="under 3 us"):
        post.supply_rejection(str(tmp_path))


def test_missing_return_record_fails(tmp_path, capsys):
    write(os.path.join(str(tmp_path), "supply_pre_return.dat"), supply_record(KNOWN))
    assert post.main(["supply_rejection", str(tmp_path)]) == 1
    assert "supply_vss_return.dat" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    both_returns(str(tmp_path), supply_record(KNOWN), supply_record(KNOWN))
    path = os.path.join(str(tmp_path), "supply_vss_return.dat")
    lines = open(path).read().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[1], "garbled", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    assert post.main(["supply_rejection", str(tmp_path)]) == 1
    assert "line 6" in capsys.readouterr().err


def test_step_edges_and_excursion_helpers():
    time = [k * 1e-9 for k in range(1000)]
    series = [0.0 if t < 400e-9 else 1e-3 for t in time]
    start, size = measure.step_edges(time, series)
    assert start == pytest.approx(400e-9)
    assert size == pytest.approx(1e-3)
    values = [0.3 + (0.002 if 500e-9 <= t < 600e-9 else 0.0) - (0.003 if 700e-9 <= t < 710e-9 else 0.0) for t in time]
    assert measure.largest_excursion(time, values, 450e-9, 999e-9) == pytest.approx(-0.003)
    with pytest.raises(MeasureError):
        measure.step_edges(time, [0.0] * len(time))
