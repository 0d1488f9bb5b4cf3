import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import column_model as model  # noqa: E402
import model_bench  # noqa: E402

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
    lines = [f"trip_one_vc{vc}_mv = {value}" for vc, value in trips.items()] + ["vc_null_mv = 454.5", "trip_run_null_mv = 0.2"]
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


def write_array_runs(folder, kick=None, settling=None, leak=None):
    kick = kick or {"ramp_kick_peak_mv": -0.064, "ramp_kick_next_uv": 0.086, "vbias_kick_peak_uv": 155.0,
                    "vbias_kick_next_uv": 99.4, "vbias_to_gates": 0.0011, "vbias_to_vref": 0.00019}
    (folder / "array_kick.log").write_text("".join(f"{name} = {value}\n" for name, value in kick.items()))
    leak = leak or (lambda level: 15.0 + 0.1 * (450 - level))
    leakage = ["c_gp_ff = 320", "c_gn_ff = 320"]
    for level in model.LEAK_MV:
        leakage += [f"leak_gp{level}_pa = {leak(level)}", f"leak_gn{level}_pa = {leak(450)}"]
    (folder / "gate_leakage.log").write_text("\n".join(leakage) + "\n")
    lines = []
    for leg in model.LEGS:
        for way in ("up", "down"):
            for time in model.SETTLING_US:
                fraction = settling(time, way) if settling else min(1.0, time / 1000)
                lines.append(f"bias_{leg}_{way}_t{time}us = {fraction}")
    (folder / "bias_settling.log").write_text("\n".join(lines) + "\n")


def test_array_runs_give_kick_and_settling(tmp_path):
    write_runs(tmp_path)
    write_array_runs(tmp_path)
    parameters = model.read_array_runs(tmp_path, model.parameters_from_runs(tmp_path))
    assert parameters.kick["ramp"] == pytest.approx(0.086e-6)
    assert parameters.kick["vbias"] == pytest.approx(99.4e-6)
    assert model.settled_fraction(parameters, "fine", False, 500e-6) == pytest.approx(0.5)
    assert model.settled_fraction(parameters, "trim", True, 5e-3) == 1.0
    assert model.settled_fraction(parameters, "coarse", True, None) == 1.0


def test_missing_array_run_fails(tmp_path):
    write_runs(tmp_path)
    write_array_runs(tmp_path)
    (tmp_path / "array_kick.log").unlink()
    with pytest.raises(model.ModelError, match="no block-run log"):
        model.read_array_runs(tmp_path, model.parameters_from_runs(tmp_path))


def test_undecided_kick_run_fails(tmp_path):
    write_runs(tmp_path)
    write_array_runs(tmp_path)
    (tmp_path / "array_kick.log").write_text("ramp_kick_next_uv = undecided\n")
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_array_runs(tmp_path, model.parameters_from_runs(tmp_path))


def test_stopped_settling_run_fails(tmp_path):
    write_runs(tmp_path)
    write_array_runs(tmp_path)
    text = (tmp_path / "bias_settling.log").read_text()
    (tmp_path / "bias_settling.log").write_text(text.replace("bias_fine_down_t200us = 0.2", "bias_fine_down_t200us = stopped"))
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_array_runs(tmp_path, model.parameters_from_runs(tmp_path))


def test_settled_fraction_out_of_range_fails(tmp_path):
    write_runs(tmp_path)
    write_array_runs(tmp_path, settling=lambda time, way: -0.5 if way == "down" else 1.0)
    with pytest.raises(model.ModelError, match="outside -0.01 to 1.1"):
        model.read_array_runs(tmp_path, model.parameters_from_runs(tmp_path))


def test_leakage_of_a_leg_still_off_gives_no_step(tmp_path):
    write_runs(tmp_path)
    write_array_runs(tmp_path, settling=lambda time, way: -5e-5 if time < 100 else 1.0)
    parameters = model.read_array_runs(tmp_path, model.parameters_from_runs(tmp_path))
    assert model.settled_fraction(parameters, "fine", True, 20e-6) == 0.0
    assert model.pump_step(parameters, "fine", True, 1, 0.45, 20e-6) == 0.0


def test_model_figures_from_runs(tmp_path):
    write_runs(tmp_path)
    write_array_runs(tmp_path)
    parameters = model.read_array_runs(tmp_path, model.parameters_from_runs(tmp_path))
    found = model.figures(parameters)
    for name in ("model_residual_mv", "residual_p999_mv", "fpn_sigma_lsb", "kick_error_half_array_uv",
                 "kick_error_half_array_lsb", "release_1500us_residual_mv", "release_200us_residual_p999_mv",
                 "refresh_moving_1lsb_shift_mv", "refresh_moving_10lsb_still_refreshes"):
        assert name in found


# shared lines

KICK = {"ramp": 5e-6, "vbias": 100e-6, "vbias_to_gates": 0.01, "vbias_to_vref": 0.002}


def test_kick_with_no_share_crossing_is_zero():
    parameters = ideal()
    parameters.kick = dict(KICK)
    assert model.kick_error(parameters, 0.0) == 0.0


def test_kick_of_half_the_array():
    parameters = ideal()
    parameters.kick = dict(KICK)
    vbias = 0.5 * 100e-6 * (0.01 - KC * 0.002) / DIVIDER
    assert model.kick_error(parameters, 0.5) == pytest.approx(0.5 * 5e-6 + vbias, rel=1e-6)
    assert model.kick_error(parameters, 1.0) == pytest.approx(2 * model.kick_error(parameters, 0.5), rel=1e-9)


def test_kick_sign_follows_the_ramp():
    parameters = ideal()
    parameters.kick = dict(KICK, ramp=-5e-6, vbias=0.0)
    assert model.kick_error(parameters, 0.5) == pytest.approx(-2.5e-6)


def test_kick_without_its_run_fails():
    with pytest.raises(model.ModelError, match="no array kick run"):
        model.kick_error(ideal(), 0.5)


def test_line_share_of_the_datasheet_drivers():
    assert model.share_resistance(model.RAMP_DRIVER) == pytest.approx(1e3)
    assert model.share_resistance(model.VBIAS_DRIVER) == pytest.approx(20e3)


# bias settling

def settling_table(up, down):
    return {(leg, way): [(0.0, value), (3e-3, value)] for leg in model.LEGS
            for way, value in (("up", up), ("down", down))}


def test_settled_bias_gives_the_settled_residual():
    parameters = ideal()
    parameters.settling = settling_table(1.0, 1.0)
    for offset in (-6e-3, 2.9e-3, 11e-3):
        settled = model.calibrate(parameters, offset).residual
        assert model.calibrate(parameters, offset, release=1.5e-3).residual == pytest.approx(settled, abs=1e-12)


def test_bias_still_off_leaves_the_column_uncalibrated():
    parameters = ideal()
    parameters.settling = settling_table(0.0, 0.0)
    column = model.calibrate(parameters, 2.9e-3, release=0.2e-3)
    assert column.residual == pytest.approx(2.9e-3 / DIVIDER)
    assert column.vc == parameters.vc_reset


def test_weak_down_current_biases_the_calibration():
    parameters = ideal()
    parameters.settling = settling_table(1.0, 0.1)
    early = model.calibrate(parameters, 2.9e-3, release=0.2e-3)
    assert not model.converged(early)
    assert early.vc > model.calibrate(ideal(), 2.9e-3).vc


def test_release_without_settling_run_fails():
    with pytest.raises(model.ModelError, match="no bias settling run"):
        model.calibrate(ideal(), 2.9e-3, release=0.2e-3)


# refresh with a moving input

def test_still_input_gives_no_change():
    assert model.moving_refresh(ideal(), 0.0, 2.9e-3) == (pytest.approx(0.0, abs=1e-12), pytest.approx(0.0, abs=1e-12), 0)


def test_fast_input_moves_four_trim_steps_both_ways():
    trim_step = KC * FINE / 4 / DIVIDER
    for sign in (1, -1):
        shift, next_row, count = model.moving_refresh(ideal(), sign * 10 * model.LSB, 2.9e-3)
        assert shift == pytest.approx(sign * 4 * trim_step, rel=1e-6)
        assert next_row == pytest.approx(0.0, abs=1e-9)
        assert count == 1


def test_slow_input_moves_the_trip_part_way():
    trim_step = KC * FINE / 4 / DIVIDER
    shift, _, count = model.moving_refresh(ideal(), 1.5 * trim_step, 2.9e-3)
    assert 0 < shift < 4 * trim_step
    assert count <= 1


# bench's own checks

def write_test_deck(path, body):
    path.write_text("* test deck\nv1 a 0 1\nr1 a 0 1k\n" + body + "\n.end\n")
    return path


def run_deck(folder, body, names):
    model_bench.run_ngspice(write_test_deck(folder / "deck.sp", body), folder / "deck.log", names)


def test_bench_reads_a_good_run(tmp_path):
    run_deck(tmp_path, '.control\nop\nlet x = v(a) * 2\necho "twice_mv = $&x"\n.endc', ["twice_mv"])
    assert model.read_figures(tmp_path / "deck.log", ["twice_mv"])["twice_mv"] == 2.0


def test_bench_fails_on_exit_status(tmp_path):
    with pytest.raises(model_bench.BenchError, match="exit status 1"):
        run_deck(tmp_path, 'x1 a 0 nosuch\n.control\nop\necho "twice_mv = 2"\n.endc', ["twice_mv"])


def test_bench_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(model_bench.BenchError, match="no value for twice_mv"):
        run_deck(tmp_path, '.control\nop\necho "once_mv = 1"\n.endc', ["twice_mv"])


def test_bench_fails_on_an_empty_figure(tmp_path):
    with pytest.raises(model_bench.BenchError, match="not a number"):
        run_deck(tmp_path, '.control\nop\nlet y = v(nowhere)\necho "twice_mv = $&y"\n.endc', ["twice_mv"])


def test_kick_deck_takes_the_line_shares(tmp_path):
    template = Path(__file__).resolve().parent.parent / "benches" / "model" / "array_kick.sp"
    model_bench.write_deck(template, tmp_path / "deck.sp", "header.spice", "cells.spice", model_bench.line_shares())
    assert ".param ramp_r=1000 vbias_r=20000" in (tmp_path / "deck.sp").read_text()


# held gates' drift

def drifting(rate_at_floor=0.0):
    """The ideal column with GP - GN drifting at `rate_at_floor` V/s when GP is 0.4 V below VBIAS, and
    linearly less above, none at VBIAS."""
    parameters = ideal()
    parameters.leakage = [(model.VBIAS - 0.4, rate_at_floor), (model.VBIAS, 0.0)]
    return parameters


def test_no_drift_leaves_the_transfer_linear():
    parameters = drifting(0.0)
    inl, dnl = model.linearity(model.transitions(parameters, model.calibrate(parameters)))
    assert inl < 1e-6
    assert dnl < 1e-6


def test_drift_moves_a_bright_crossing_early():
    parameters = drifting(1e3)
    dark = model.crossing_drift(parameters, 10 * model.LSB, 10)
    bright = model.crossing_drift(parameters, 250 * model.LSB, 250)
    assert 0 < dark < bright
    assert model.crossing_drift(drifting(-1e3), 250 * model.LSB, 250) == pytest.approx(-bright)


def test_drift_of_a_known_rate():
    parameters = drifting(0.0)
    parameters.leakage = [(0.0, 1e3), (1.0, 1e3)]
    clocks = 100
    last_sample = model.conv_start_clock() - model.SETTLE_CLOCKS - model.COMPARE_CLOCKS - 1
    held = model.conv_start_clock() - last_sample + clocks
    assert model.crossing_drift(parameters, 0.1, clocks) == pytest.approx(1e3 * held * model.PERIOD / DIVIDER)


def test_drift_bends_the_transfer():
    parameters = drifting(2e3)
    column = model.calibrate(parameters)
    inl, _ = model.linearity(model.transitions(parameters, column))
    assert inl > 0.3
    assert model.transfer(parameters, column)[-1][1] < 255


def test_gate_leakage_run_is_read(tmp_path):
    write_runs(tmp_path)
    write_array_runs(tmp_path)
    parameters = model.read_array_runs(tmp_path, model.parameters_from_runs(tmp_path))
    assert parameters.leakage[0] == (pytest.approx(0.05), pytest.approx(40.0 / 320 * 1e3))
    assert model.gate_drift(parameters, model.VBIAS) == pytest.approx(0.0)


def test_garbled_gate_leakage_run_fails(tmp_path):
    write_runs(tmp_path)
    write_array_runs(tmp_path)
    text = (tmp_path / "gate_leakage.log").read_text()
    (tmp_path / "gate_leakage.log").write_text(text.replace("c_gp_ff = 320", "c_gp_ff = -320"))
    with pytest.raises(model.ModelError, match="capacitance"):
        model.read_array_runs(tmp_path, model.parameters_from_runs(tmp_path))
    (tmp_path / "gate_leakage.log").unlink()
    with pytest.raises(model.ModelError, match="no block-run log"):
        model.read_array_runs(tmp_path, model.parameters_from_runs(tmp_path))


def test_drift_without_its_run_fails():
    with pytest.raises(model.ModelError, match="gate leakage"):
        model.crossing_drift(ideal(), 0.4, 128)


def test_bench_timing_matches_the_calibration_deck():
    import measure

    params = measure.read_params(Path(__file__).resolve().parent.parent / "benches" / "calibration.sp")
    assert params["trst"] == pytest.approx(model.BENCH_RESET)
    assert params["trow"] == pytest.approx(model.BENCH_ROW_START)


def block_runs(folder, second_body, second_names):
    """A good run printing twice_mv and a second one of the given body."""
    first = write_test_deck(folder / "good.sp", '.control\nop\necho "twice_mv = 2"\n.endc')
    second = write_test_deck(folder / "second.sp", second_body)
    return [(first, folder / "good.log", ["twice_mv"]), (second, folder / "second.log", second_names)]


def test_block_runs_at_once_give_their_own_cpu(tmp_path):
    cpu = model_bench.run_all(block_runs(tmp_path, '.control\nop\necho "once_mv = 1"\n.endc', ["once_mv"]), workers=2)
    assert set(cpu) == {tmp_path / "good.sp", tmp_path / "second.sp"}
    assert all(seconds >= 0 for seconds in cpu.values())


def test_one_failed_block_run_fails_them_all(tmp_path):
    with pytest.raises(model_bench.BenchError, match="exit status 1"):
        model_bench.run_all(block_runs(tmp_path, 'x1 a 0 nosuch\n.control\nop\n.endc', ["twice_mv"]), workers=2)


def test_calibration_deck_has_the_fine_search(tmp_path):
    deck = tmp_path / "run.sp"
    model_bench.calibration_deck(deck, "header.spice", "cells.spice")
    text = deck.read_text()
    assert ".param trip_slope=0.05m trip_level=2.4m" in text
    assert ".tran 0.5n {trow+220*period}" in text
    assert "trip_slope=0.2m" not in text


def test_calibration_deck_without_its_search_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "FINE_SEARCH", [(".param trip_slope=0.3m", ".param trip_slope=0.05m")])
    with pytest.raises(model_bench.BenchError, match="trip_slope=0.3m"):
        model_bench.calibration_deck(tmp_path / "run.sp", "header.spice", "cells.spice")
