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


GRID_LOG = """pulse ff_high_cold cdet=5p copy_hold=1.0: gain_mv_per_mip=66.571, peaking_ns=33.974
pulse ff_high_cold cdet=20p copy_hold=1.0: gain_mv_per_mip=54.603, peaking_ns=47.754
pulse ff_high_cold cdet=5p: gain_mv_per_mip=66.404, peaking_ns=36.148
pulse ff_high_cold cdet=10p: gain_mv_per_mip=61.938, peaking_ns=42.345
pulse ff_high_cold cdet=20p: gain_mv_per_mip=52.252, peaking_ns=51.372
row charge_gain, met on the schematic: 52.252 mV/MIP (at least 35, at most 70) at ff_high_cold cdet=20p; 3 values from 52.252 to 66.404
row peaking_time, missed on the schematic: 36.148 ns (at least 38, at most 65) at ff_high_cold cdet=5p; 3 values from 36.148 to 51.372, 1 outside
row charge_gain_lone_hit, met on the schematic: 54.603 mV/MIP (at least 35, at most 70) at ff_high_cold cdet=20p copy_hold=1.0; 2 values from 54.603 to 66.571
row peaking_time_lone_hit, missed on the schematic: 33.974 ns (at least 38, at most 65) at ff_high_cold cdet=5p copy_hold=1.0; 2 values from 33.974 to 47.754, 1 outside
"""

GRID_CORNERS = [
    {"name": "ff_high_cold", "process": "ff", "vdd": 1.32, "temp": -20, "res": "bcs"},
    {"name": "tt_low_hot", "process": "tt", "vdd": 1.08, "temp": 70},
]


def test_grid_row_per_corner(tmp_path):
    write(tmp_path, "pulse.ff_high_cold.log", GRID_LOG)
    lines, failures = tables.grid_table(str(tmp_path), GRID_CORNERS[:1])
    assert failures == []
    header, row = lines[1], lines[3]
    assert header.index("peaking_time (at least 38") < header.index("peaking_time_lone_hit (at least 38")
    assert row.split()[:5] == ["ff_high_cold", "ff", "1.32", "V", "-20"]
    assert "bcs" in row
    assert "36.1 to 51.4 missed" in row
    assert "34 to 47.8 missed" in row
    assert "52.3 to 66.4 met" in row
    assert "54.6 to 66.6 met" in row
    assert row.index("36.1 to 51.4") < row.index("34 to 47.8")


def test_grid_corner_without_log_is_listed(tmp_path):
    write(tmp_path, "pulse.ff_high_cold.log", GRID_LOG)
    lines, failures = tables.grid_table(str(tmp_path), GRID_CORNERS)
    assert len(failures) == 1 and failures[0].startswith("tt_low_hot")
    assert "typical" in lines[4] and lines[4].count("no result") == 4
    assert any(line.startswith("No figures came from tt_low_hot") for line in lines)


def test_grid_garbled_log_is_listed(tmp_path):
    write(tmp_path, "pulse.ff_high_cold.log", "ngspice: timestep too small\n")
    _lines, failures = tables.grid_table(str(tmp_path), GRID_CORNERS[:1])
    assert len(failures) == 1 and "no row was judged" in failures[0]


def test_grid_corners_follow_the_includes():
    names = [corner["name"] for corner in tables.all_corners()]
    crossings = tables.crossings()
    assert names[:3] == ["tt", "ss_cold", "ff_hot"]
    assert names[3:3 + len(crossings)] == crossings
    assert len(names) == len(set(names)) == 25
    assert {"ff_high_cold", "ss_high_hot", "ss_bcs_high_cold", "ff_wcs_low_hot", "sf_low_cold"} <= set(names)


def test_configuration_without_include(tmp_path):
    path = write(tmp_path, "alone.toml", '[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    assert [corner["name"] for corner in tables.all_corners(path)] == ["x"]


def test_grid_block_has_its_own_markers():
    document = "head\n.. tables begin\nold\n.. tables end\n.. grid begin\nold grid\n.. grid end\n"
    result = tables.replace_block(document, ["new"], tables.GRID_BEGIN, tables.GRID_END)
    assert "old grid" not in result and "\nold\n" in result and "new" in result
