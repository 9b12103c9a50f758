import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "doc", "plots.py")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402

QMIP = 3.8452e-15


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder), "test run"], capture_output=True, text=True)


def write_pulse(path):
    """1 ns steps over 1 us, a 10 ns square hit of 1 MIP at 300 ns, and out 50 mV up from 320 ns."""
    lines = ["time v(out) i(vq)"]
    for k in range(1001):
        moment = k * 1e-9
        current = QMIP / 10e-9 if 300e-9 <= moment <= 310e-9 else 0.0
        out = 0.45 + (0.05 if moment >= 320e-9 else 0.0)
        lines.append(f"{moment:.6e} {out:.6e} {current:.6e}")
    path.write_text("\n".join(lines) + "\n")


def pulse_run(root):
    for corner in plots.CORNERS:
        for cdet in (5, 10, 20):
            folder = root / "spec" / "pulse" / f"{corner}_cdet_{cdet}p"
            folder.mkdir(parents=True)
            write_pulse(folder / "pulse.dat")
    return root


def test_missing_run_folder_fails(tmp_path):
    result = run_script(tmp_path / "nothing")
    assert result.returncode != 0
    assert "not a signoff run folder" in result.stderr


def test_missing_bench_fails(tmp_path):
    pulse_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert os.path.join("spec", "linearity", "tt") in result.stderr
    assert "missing" in result.stderr


def test_garbled_record_fails(tmp_path):
    pulse_run(tmp_path)
    garbled = tmp_path / "spec" / "pulse" / "ss_cold_cdet_20p" / "pulse.dat"
    text = garbled.read_text().splitlines()
    text[400] = "4.0e-07 0.45 nan?"
    garbled.write_text("\n".join(text) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert str(garbled) in result.stderr
    assert not (tmp_path / "doc").exists()


def test_read_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("enc_e = 897.363\nnoise_uv = 2029.35\nxchannel.xbias.shb2     1.19219\n\nNo. of Data Rows : 2022\n")
    assert plots.read_figures(log) == {"enc_e": 897.363, "noise_uv": 2029.35}


def test_pulse_shape(tmp_path):
    write_pulse(tmp_path / "pulse.dat")
    time, height = plots.pulse_shape(str(tmp_path))
    assert time[305] == pytest.approx(0, abs=1e-12)
    assert height[0] == pytest.approx(0)
    assert height[-1] == pytest.approx(0.05)


def test_enc_points(tmp_path):
    for corner in plots.CORNERS:
        for leakage in ("0", "1u"):
            folder = tmp_path / "spec" / "noise" / f"{corner}_cdet_10p_ileak_{leakage}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"enc_e = {1000 if leakage == '0' else 1200}\n")
    points = plots.enc_points(str(tmp_path))
    assert len(points) == 6
    assert points[0] == ("noise bench, tt, 0 uA", 10.0, 1000.0)

    model = tmp_path / "spec" / "model_noise" / "tt"
    model.mkdir(parents=True)
    (model / "command.log").write_text("enc_model_20p_0ua_e = 1500\nenc_model_5p_0ua_e = 700\n"
                                       "enc_transistors_5p_1ua_e = 650\nnoise_error_pct = 3\n")
    points = plots.enc_points(str(tmp_path))
    assert points[6:] == [("model, tt, 0 uA", 5.0, 700.0), ("model, tt, 0 uA", 20.0, 1500.0),
                          ("transistors, tt, 1 uA", 5.0, 650.0)]

    (model / "command.log").write_text("enc_e = 900\n")
    with pytest.raises(plots.PlotError, match="enc_model_"):
        plots.enc_points(str(tmp_path))
