import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import column_model as model  # noqa: E402

KC = 0.35
DIVIDER = 0.45
FINE = 0.7e-3


def ideal(trim=FINE / 4, swap=False):
    """Equal up and down steps at every VC, a linear compensation pair, and no noise or droop."""
    trip = [(vc, -KC * (vc - model.VBIAS) / DIVIDER) for vc in (0.25, 0.65)]
    sizes = {"coarse": 8 * FINE, "fine": FINE, "trim": trim}
    steps = {}
    for leg, size in sizes.items():
        up, down = (-size, size) if swap else (size, -size)
        steps[(leg, "up")] = [(0.25, up), (0.65, up)]
        steps[(leg, "down")] = [(0.25, down), (0.65, down)]
    return model.Parameters(divider=DIVIDER, trip_table=trip, history=0.0, offset_sigma=0.0, steps=steps,
                            droop=[(0.25, 0.0), (0.65, 0.0)], noise_sigma=0.0)


def test_ideal_pump_lands_within_one_trim_step():
    parameters = ideal()
    trim_step = KC * FINE / 4 / DIVIDER
    for offset in (-6e-3, -0.4e-3, 0.0, 2.9e-3, 11e-3):
        column = model.calibrate(parameters, offset)
        assert abs(column.residual) <= trim_step
        assert model.converged(column)


def test_doubled_trim_step_doubles_ripple():
    single = model.calibrate(ideal(), 2.9e-3).ripple
    double = model.calibrate(ideal(trim=FINE / 2), 2.9e-3).ripple
    assert single == pytest.approx(KC * FINE / 4 / DIVIDER, rel=1e-6)
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_swapped_pump_sign_fails_to_converge():
    column = model.calibrate(ideal(swap=True), 2.9e-3)
    assert not model.converged(column)
    assert abs(column.residual) > model.RESIDUAL_LIMIT


def test_noise_spreads_the_array():
    parameters = ideal()
    parameters.offset_sigma = 2.8e-3
    quiet = model.array(parameters, columns=200, with_noise=False)
    parameters.noise_sigma = 0.5e-3
    noisy = model.array(parameters, columns=200)
    assert max(map(abs, noisy)) > max(map(abs, quiet))


# block-run logs

def write_runs(folder):
    trips = {250: 160.0, 350: 80.0, 400: 40.0, 450: 3.0, 500: -30.0, 550: -55.0, 650: -80.0}
    lines = [f"trip_one_vc{vc}_mv = {value}" for vc, value in trips.items()] + ["trip_every_vc450_mv = 3.2"]
    (folder / "comparator_trip.log").write_text("Circuit: model\n" + "\n".join(lines) + "\n")
    (folder / "sampler_ratio.log").write_text("divider_ratio = 0.47\n")
    (folder / "comparator_noise.log").write_text("integration_ns = 0.26\nnoise_gate_uv = 300\n")
    for seed, value in zip(model.MISMATCH_SEEDS, (4.0, -3.0, 9.0, 1.0, -6.0)):
        (folder / f"comparator_seed{seed}.log").write_text(f"trip_one_vc450_mv = {value}\n")
    pump = []
    for level, vc in enumerate((250, 350, 450, 550, 650), 1):
        pump += [f"pump{level}_vc_mv = {vc - 0.6}", f"pump{level}_droop_mv_per_us = 0.001",
                 f"pump{level}_coarse_up_mv = 5.6", f"pump{level}_coarse_down_mv = -5.7",
                 f"pump{level}_fine_up_mv = 0.70", f"pump{level}_fine_down_mv = -0.72",
                 f"pump{level}_trim_up_mv = 0.177", f"pump{level}_trim_down_mv = -0.181"]
    (folder / "pump_steps.log").write_text("\n".join(pump) + "\n")


def test_runs_give_parameters(tmp_path):
    write_runs(tmp_path)
    parameters = model.parameters_from_runs(tmp_path)
    assert parameters.divider == 0.47
    assert parameters.history == pytest.approx(0.47 * 0.2e-3)
    assert parameters.steps[("trim", "down")][0] == (pytest.approx(0.2494), pytest.approx(-0.181e-3))
    assert model.kc(parameters, 0.45) < 0


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "pump_steps.log").unlink()
    with pytest.raises(model.ModelError, match="no block-run log"):
        model.parameters_from_runs(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "sampler_ratio.log").write_text("divider_ratio = 0.4x7\n")
    with pytest.raises(model.ModelError, match="not a number"):
        model.parameters_from_runs(tmp_path)


def test_run_missing_a_figure_fails(tmp_path):
    write_runs(tmp_path)
    text = (tmp_path / "comparator_trip.log").read_text()
    (tmp_path / "comparator_trip.log").write_text(text.replace("trip_one_vc550_mv = -55.0\n", ""))
    with pytest.raises(model.ModelError, match="trip_one_vc550_mv"):
        model.parameters_from_runs(tmp_path)
