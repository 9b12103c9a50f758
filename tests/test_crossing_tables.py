import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "crossings"))

import tables  # noqa: E402

PULSE_LOG = """pulse ss_low_hot cdet=5p: gain_mv_per_mip=53.984, peaking_ns=55.063
pulse ss_low_hot cdet=20p: gain_mv_per_mip=43.089, peaking_ns=74.683
row charge_gain, met on the schematic: 43.0891 mV/MIP (at least 35, at most 70) at ss_low_hot cdet=20p; 3 values from 43.089 to 53.984
row peaking_time, missed on the schematic: 74.6831 ns (at least 38, at most 65) at ss_low_hot cdet=20p; 3 values from 55.063 to 74.683, 1 outside
Not a sign-off. Schematic of gyr_preamp; runs in build/crossings/pulse/ss_low_hot/spec
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_rows_and_runs_are_read(tmp_path):
    rows, runs = tables.read_log(write(tmp_path, "pulse.ss_low_hot.log", PULSE_LOG))
    assert rows["peaking_time"]["verdict"] == "missed"
    assert rows["charge_gain"]["verdict"] == "met"
    assert rows["peaking_time"]["low"] == pytest.approx(55.063)
    assert rows["peaking_time"]["high"] == pytest.approx(74.683)
    assert rows["charge_gain"]["limit"] == "at least 35, at most 70"
    assert runs[1]["at"] == "cdet=20p"
    assert runs[1]["figures"]["peaking_ns"] == pytest.approx(74.683)


def test_single_value_row(tmp_path):
    log = "row shaper_phase_margin, met on the schematic: 81.92 deg (at least 60) at ss_low_hot\n"
    rows, _ = tables.read_log(write(tmp_path, "shaper_loop.ss_low_hot.log", log))
    assert tables.span(rows["shaper_phase_margin"]) == "81.9"


def test_log_without_a_verdict_fails(tmp_path):
    with pytest.raises(tables.LogError):
        tables.read_log(write(tmp_path, "loop.ff_low_hot.log", "ngspice: timestep too small\n"))


def test_document_without_markers_fails():
    with pytest.raises(tables.LogError):
        tables.replace_block("Crossings\n=========\n", ["x"])


def test_block_is_replaced_between_markers():
    document = "head\n.. tables begin\nold\n.. tables end\ntail\n"
    assert tables.replace_block(document, ["new"]) == "head\n.. tables begin\n\nnew\n.. tables end\ntail\n"
