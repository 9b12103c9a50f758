import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import results_table  # noqa: E402

LIMITS = """
[[spec]]
name = "charge_gain"
figure = "pulse.gain_mv_per_mip"
min = 35
max = 70
unit = "mV/MIP"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 1.0
unit = "mW"
"""

VALUES = """row,where,value,unit,netlist
charge_gain,tt cdet=5p,58.5,mV/MIP,extracted
charge_gain,tt cdet=20p,46.3,mV/MIP,extracted
charge_gain,ss_cold cdet=20p,41.8,mV/MIP,extracted
charge_gain,ss_cold cdet=5p,53.2,mV/MIP,extracted
power,tt,0.644,mW,schematic
"""


def report(folder, values=VALUES, statuses=(("charge_gain", "pass"), ("power", "fail"))):
    os.makedirs(folder / "spec", exist_ok=True)
    (folder / "spec" / "values.csv").write_text(values)
    items = [{"name": name, "status": status, "text": ""} for name, status in statuses]
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    limits = folder / "limits.toml"
    limits.write_text(LIMITS)
    return str(folder), str(limits)


def test_ranges_by_corner(tmp_path):
    folder, limits = report(tmp_path)
    lines = results_table.table(folder, limits).splitlines()
    assert lines[2] == "| charge_gain | ≥ 35 and ≤ 70 mV/MIP | 46.3 to 58.5 | 41.8 to 53.2 | n/a | extracted | pass |"
    assert lines[3] == "| power | ≤ 1 mW | 0.644 | n/a | n/a | schematic | fail |"


def test_row_without_verdict_fails(tmp_path):
    folder, limits = report(tmp_path, statuses=(("charge_gain", "pass"),))
    with pytest.raises(results_table.ReportError):
        results_table.table(folder, limits)


def test_garbled_value_fails(tmp_path):
    folder, limits = report(tmp_path, values=VALUES.replace("0.644", "n0pe"))
    with pytest.raises(results_table.ReportError):
        results_table.table(folder, limits)


def test_missing_markers_fail():
    with pytest.raises(results_table.ReportError):
        results_table.replace_between("no markers here", "| table |")


def test_project_rows_and_sources_in_rst(tmp_path):
    folder, limits = report(tmp_path, values=VALUES + "loop_separation,ss_cold,6.1,times,schematic\n",
                            statuses=(("charge_gain", "pass"), ("power", "fail"), ("loop_separation", "pass")))
    project = tmp_path / "project.toml"
    project.write_text('[[spec]]\nname = "loop_separation"\nfigure = "model.loop_separation"\nmin = 4\n'
                       'unit = "times"\n')
    lines = results_table.table(folder, limits, str(project), style="rst").splitlines()
    assert lines[0] == ".. list-table::"
    row = lines[lines.index("   * - loop_separation"):]
    assert row[1:7] == ["     - ≥ 4 times", "     - n/a", "     - 6.1", "     - n/a",
                        "     - model, fitted to the blocks", "     - pass"]
    charge = lines[lines.index("   * - charge_gain"):]
    assert charge[5] == "     - transistors, core extracted"


def test_rst_markers():
    text = "head\n\n.. results begin\n\nold\n\n.. results end\n\ntail\n"
    replaced = results_table.replace_between(text, "new", style="rst")
    assert replaced == "head\n\n.. results begin\n\nnew\n\n.. results end\n\ntail\n"
    with pytest.raises(results_table.ReportError):
        results_table.replace_between("<!-- results begin --> x <!-- results end -->", "new", style="rst")
