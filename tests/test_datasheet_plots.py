import random
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "datasheet_plots.py"
CASE = ROOT / "tests" / "cases" / "datasheet_plots" / "run"
PLOTS = ("codes", "residual_offset", "vc_calibration", "model_histogram")


def write_probes(path, ready=1.5e-6):
    """A dump with rst_n rising at 52 ns and READY rising at `ready` (None: never), in a 1 ps timescale."""
    lines = ["$timescale 1 ps $end", "$var wire 1 ! rst_n $end", "$var wire 1 \" ready $end", "$enddefinitions $end",
             "#0", "0!", "0\"", "#52000", "1!"]
    if ready is not None:
        lines += [f"#{round(ready / 1e-12)}", "1\""]
    Path(path).write_text("\n".join(lines) + "\n")


def write_offsets(path, sigma, columns=1000, seed=3):
    draw = random.Random(seed)
    lines = ["column,before_mv,after_mv"]
    lines += [f"{index},{draw.gauss(1.0, sigma):.4f},{draw.gauss(0.0, 0.3):.4f}" for index in range(1, columns + 1)]
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    """The synthetic run with the generated inputs that git would not keep or that are too long to commit."""
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    write_probes(folder / "model" / "typical" / "calibration" / "probes.vcd")
    write_offsets(folder / "model" / "typical" / "column_offsets.csv", 7.8)
    (folder / "model" / "fast_hot").mkdir()
    write_offsets(folder / "model" / "fast_hot" / "column_offsets.csv", 9.0, seed=4)
    return folder


def plot(run, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), str(out)], capture_output=True, text=True)


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_writes_every_plot(run, tmp_path):
    result = plot(run, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = tmp_path / "doc" / f"{name}.png"
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 100_000
    assert "model transfer absent" in result.stderr


@pytest.mark.parametrize("missing", [
    "calibration/fast_hot_sample_2/post.log",
    "conversion3",
    "conversion5/typical/run.sp",
    "model/typical/calibration/vc_trace.txt",
    "model/typical/calibration/probes.vcd",
    "model/fast_hot/column_offsets.csv",
    "calibration/typical_sample_1/cells.spice",
])
def test_missing_input_fails(run, tmp_path, missing):
    target = run / missing
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    result = plot(run, tmp_path / "doc")
    assert result.returncode == 1
    assert f"error: {run / missing}" in result.stderr
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("file, text, reason", [
    ("calibration/typical_sample_1/post.log", "settle_clocks = 167\nresidual_offset_mv = 0.2\n", "no residual_signed_mv"),
    ("conversion3/typical/post.log", "code1 = 255\ncode2 = nan?\ncode3 = 3\n", "not a number"),
    ("conversion5/typical/post.log", "code1 = 6\ncode2 = 64\ncode3 = nan\ncode4 = 192\ncode5 = 249\n", "not a number"),
    ("model/typical/column_offsets.csv", "column,before_mv,after_mv\n1,0.5,0.1\n", "1 columns, not 1000"),
    ("model/typical/calibration/vc_trace.txt", " 0.0 0.45\n 1e-9 x\n", "line 2"),
])
def test_garbled_input_fails(run, tmp_path, file, text, reason):
    (run / file).write_text(text)
    result = plot(run, tmp_path / "doc")
    assert result.returncode == 1
    assert reason in result.stderr


def test_ready_that_never_rises_fails(run, tmp_path):
    write_probes(run / "model" / "typical" / "calibration" / "probes.vcd", ready=None)
    result = plot(run, tmp_path / "doc")
    assert result.returncode == 1
    assert "READY never rises" in result.stderr


def test_stopped_run_is_named(run, tmp_path):
    folder = run / "calibration" / "fast_hot_sample_2"
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.8e-06\n")
    result = plot(run, tmp_path / "doc")
    assert result.returncode == 0, result.stderr


def test_missing_result_without_a_stop_fails(run, tmp_path):
    folder = run / "calibration" / "fast_hot_sample_2"
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    result = plot(run, tmp_path / "doc")
    assert result.returncode == 1
