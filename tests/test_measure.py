import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

PERIOD = 10e-9


def write_vcd(path, waves):
    """waves: {name: [(time in s, level)]}, written with a 1 fs timescale."""
    codes = {name: chr(33 + index) for index, name in enumerate(waves)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in waves]
    lines.append("$enddefinitions $end")
    events = sorted((round(time / 1e-15), codes[name], level) for name, wave in waves.items() for time, level in wave)
    for time, code, level in events:
        lines += [f"#{time}", f"{level}{code}"]
    Path(path).write_text("\n".join(lines) + "\n")


def clock(cycles, start=0.0):
    wave = []
    for index in range(cycles):
        wave += [(start + index * PERIOD, 1), (start + index * PERIOD + PERIOD / 2, 0)]
    return wave


def trip_waves(compare_number, conv_start=105e-9, cycles=60):
    """A row whose CONV rises at a falling edge and whose CROSSED rises 1.5 ns after the given compare."""
    crossed = conv_start + PERIOD / 2 + (compare_number - 1) * PERIOD + 1.5e-9
    return {
        "clk": clock(cycles),
        "conv": [(0, 0), (conv_start + 0.2e-9, 1), (conv_start + 40 * PERIOD, 0)],
        "crossed": [(0, 0), (crossed, 1), (conv_start + 40 * PERIOD + 1e-9, 0)],
    }


# known answers

def test_trip_offset_known_answer():
    waves = trip_waves(21)
    # 20 compares without a trip, so the trip lies between 19.5 and 20.5 steps: 20 steps of 0.05 mV, less 0.6 mV
    offset = measure.trip_offset(waves, PERIOD, 0.05e-3, 0.6e-3)
    assert offset == pytest.approx(0.4e-3, abs=1e-9)


def test_trip_offset_sign_and_scale():
    low = measure.trip_offset(trip_waves(5), PERIOD, 0.5e-3, 6e-3)
    high = measure.trip_offset(trip_waves(25), PERIOD, 0.5e-3, 6e-3)
    assert low == pytest.approx(-4e-3, abs=1e-9)
    assert high == pytest.approx(6e-3, abs=1e-9)


def test_trip_on_first_clock_fails():
    with pytest.raises(measure.MeasureError):
        measure.trip_offset(trip_waves(1), PERIOD, 0.05e-3, 0.6e-3)


def test_no_trip_fails():
    waves = trip_waves(10)
    waves["crossed"] = [(0, 0)]
    with pytest.raises(measure.MeasureError):
        measure.trip_offset(waves, PERIOD, 0.05e-3, 0.6e-3)


def test_gray_decoding():
    for value in (0, 1, 2, 127, 128, 200, 255):
        gray = value ^ (value >> 1)
        bits = [(gray >> index) & 1 for index in range(7, -1, -1)]
        assert measure.gray_to_binary(bits) == value


def test_code_errors_clamp_at_both_ends():
    lsb = 0.8 / 256
    errors = measure.code_errors([255, 0, 128], [0.85, -0.01, 0.4], lsb)
    assert errors == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert measure.code_errors([127], [0.4], lsb) == pytest.approx([-1.0])


def test_settle_time_picks_the_last_run_of_three():
    steps = [(index * PERIOD, value) for index, value in enumerate([1, 1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 0])]
    # the last run of three ends at index 7, so the loop is settled from index 6 on
    assert measure.settle_time(steps) == pytest.approx(6 * PERIOD)
    steps = [(index * PERIOD, value) for index, value in enumerate([1, 0, 1, 0, 0, 1])]
    assert measure.settle_time(steps) == 0


def test_settle_time_walking_loop_is_late():
    steps = [(index * PERIOD, value) for index, value in enumerate([1, 0, 1, 0, 1, 1, 1, 1])]
    assert measure.settle_time(steps) == pytest.approx(6 * PERIOD)


def test_settle_clocks_takes_the_later_of_ready_and_settling():
    release = 52e-9
    cmp_edges = [release + 3e-9 + 10 * PERIOD * (index + 1) for index in range(6)]
    sample, cmp_en, dec = [(0, 0)], [(0, 0)], [(0, 0)]
    values = [1, 0, 1, 1, 1, 0]
    for edge, value in zip(cmp_edges, values):
        sample += [(edge - 2 * PERIOD - PERIOD / 2, 1), (edge - PERIOD / 2, 0)]
        cmp_en += [(edge - PERIOD / 2, 1), (edge + PERIOD / 2, 0)]
        dec += [(edge - 2 * PERIOD, 0), (edge + 1e-9, value)]
    clk = [(edge + shift, level) for edge in cmp_edges for shift, level in ((-PERIOD, 1), (-PERIOD / 2, 0), (0, 1), (PERIOD / 2, 0))]
    clk.sort()
    waves = {"rst_n": [(0, 0), (release, 1)], "sample": sample, "cmp_en": cmp_en, "dec": dec, "clk": clk}
    # the last run of three starts at the third decision, so the loop is settled from the fourth on
    waves["ready"] = [(0, 0), (release + 20 * PERIOD, 1)]
    assert measure.settle_clocks(waves, PERIOD) == math.ceil((cmp_edges[3] - release) / PERIOD)
    waves["ready"] = [(0, 0), (release + 200 * PERIOD, 1)]
    assert measure.settle_clocks(waves, PERIOD) == 200

    # a second one-clock reset counts from its own release
    waves["rst_n"] = [(0, 0), (release - 30 * PERIOD, 1), (release - PERIOD, 0), (release, 1)]
    assert measure.settle_clocks(waves, PERIOD) == 200
    waves["rst_n"] = [(0, 0), (release, 1), (release + 10 * PERIOD, 0), (release + 11 * PERIOD, 1)]
    assert measure.settle_clocks(waves, PERIOD) == 189


# worst of unequal values, in both orders

@pytest.mark.parametrize("levels, found", [([0.1, 0.3], [32, 93]), ([0.3, 0.1], [93, 32])])
def test_code_error_is_the_worst_in_either_order(tmp_path, levels, found):
    lsb = 0.8 / 256
    errors = measure.code_errors(found, levels, lsb)
    worst = max(abs(error) for error in errors)
    assert worst == pytest.approx(abs(93 - 0.3 / lsb))


def test_codes_read_at_the_end_of_conv():
    gray = 77 ^ (77 >> 1)
    waves = {"conv": [(0, 0), (10e-9, 1), (100e-9, 0), (200e-9, 1), (300e-9, 0)]}
    for index in range(8):
        bit = (gray >> index) & 1
        waves[f"q{index}"] = [(0, 0), (50e-9, bit), (250e-9, 1 - bit)]
    inverted = measure.gray_to_binary([1 - ((gray >> index) & 1) for index in range(7, -1, -1)])
    assert measure.codes(waves) == [77, inverted]


def stopped_row(crossed_at, clock_edges):
    """A full row reading 77, then a row whose record stops inside CONV with the latches at 200."""
    first, second = 77 ^ (77 >> 1), 200 ^ (200 >> 1)
    waves = {
        "conv": [(0, 0), (10e-9, 1), (100e-9, 0), (200e-9, 1)],
        "crossed": [(0, 0), (50e-9, 1), (101e-9, 0)],
        "clk": [(0, 0)],
    }
    if crossed_at is not None:
        waves["crossed"].append((crossed_at, 1))
    for index in range(clock_edges):
        edge = 300e-9 + index * PERIOD
        waves["clk"] += [(edge, 1), (edge + PERIOD / 2, 0)]
    for index in range(8):
        old, new = (first >> index) & 1, (second >> index) & 1
        waves[f"q{index}"] = [(0, 0), (50e-9, old), (299e-9, new)]
    return waves


def test_code_of_a_record_stopped_after_the_crossing():
    assert measure.codes(stopped_row(298e-9, 2)) == [77, 200]


@pytest.mark.parametrize("crossed_at, clock_edges", [(None, 5), (298e-9, 1), (315e-9, 2)])
def test_record_stopped_before_the_latches_closed_fails(crossed_at, clock_edges):
    with pytest.raises(measure.MeasureError):
        measure.codes(stopped_row(crossed_at, clock_edges))


# files

def test_vcd_round_trip(tmp_path):
    write_vcd(tmp_path / "probes.vcd", {"a": [(0, 0), (1.5e-9, 1)], "b": [(0, 1), (3e-9, 0)]})
    waves = measure.read_vcd(tmp_path / "probes.vcd")
    assert waves["a"] == [(0, 0), (pytest.approx(1.5e-9), 1)]
    assert measure.edges(waves["b"], rising=False) == [pytest.approx(3e-9)]


def test_params_with_suffixes(tmp_path):
    (tmp_path / "run.sp").write_text("* t\n.param period=10n trip_slope=0.05m trip_level=6.6m\n.param rows=3 x={period*2}\n")
    params = measure.read_params(tmp_path / "run.sp")
    assert params["period"] == pytest.approx(10e-9)
    assert params["trip_slope"] == pytest.approx(5e-5)
    assert params["rows"] == 3
    assert "x" not in params


def test_bench_from_files(tmp_path):
    write_vcd(tmp_path / "probes.vcd", trip_waves(21))
    (tmp_path / "run.sp").write_text(".param period=10n trip_slope=0.05m trip_level=0.6m\n")
    figures, reasons = measure.bench_figures("uncalibrated", tmp_path)
    assert figures["uncal_offset_mv"] == pytest.approx(0.4)
    assert reasons == []


def test_calibration_reads_its_analog_figures(tmp_path):
    (tmp_path / "analog.txt").write_text("vc_stop_mv 457.123\n")
    assert measure.read_analog(tmp_path / "analog.txt") == {"vc_stop_mv": pytest.approx(457.123)}


@pytest.mark.parametrize("text", ["", "vc_stop_mv\n", "vc_stop_mv nan\n", "vc_stop_mv 1 2\n"])
def test_garbled_analog_file_fails(tmp_path, text):
    (tmp_path / "analog.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_analog(tmp_path / "analog.txt")


def test_missing_analog_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_analog(tmp_path / "analog.txt")


def test_missing_probe_file_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".param period=10n\n")
    assert measure.main(["calibration", str(tmp_path)]) == 1


def test_garbled_probe_file_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".param period=10n trip_slope=0.05m trip_level=0.6m\n")
    (tmp_path / "probes.vcd").write_text("$timescale 1 fs $end\n$var wire 1 ! clk $end\n$enddefinitions $end\n#10\n7!\n")
    assert measure.main(["uncalibrated", str(tmp_path)]) == 1


def test_missing_signal_fails(tmp_path):
    waves = trip_waves(21)
    del waves["crossed"]
    write_vcd(tmp_path / "probes.vcd", waves)
    (tmp_path / "run.sp").write_text(".param period=10n trip_slope=0.05m trip_level=0.6m\n")
    assert measure.main(["uncalibrated", str(tmp_path)]) == 1


def test_failed_trip_prints_nothing(tmp_path, capsys):
    write_vcd(tmp_path / "probes.vcd", trip_waves(1))
    (tmp_path / "run.sp").write_text(".param period=10n trip_slope=0.05m trip_level=0.6m\n")
    assert measure.main(["uncalibrated", str(tmp_path)]) == 0
    assert "uncal_offset_mv" not in capsys.readouterr().out


def test_missing_parameter_prints_nothing(tmp_path, capsys):
    write_vcd(tmp_path / "probes.vcd", trip_waves(21))
    (tmp_path / "run.sp").write_text(".param period=10n trip_level=0.6m\n")
    measure.main(["uncalibrated", str(tmp_path)])
    assert "uncal_offset_mv" not in capsys.readouterr().out


# delay

def delay_waves(rise_ns, fall_ns, trip=0.3e-3, supply=1.2):
    """Ideal edges: the input steps 2 mV either way every four clocks around a slowly rising centre."""
    step, half = 50e-12, supply / 2
    times = [index * step for index in range(int(2800e-9 / step))]
    names = ("time", "clk_a", "cmp_en_a", "dec_a", "sample_a", "ramp_a", "col_a", "xcol.xcomparator.dip", "xcol.xcomparator.din")
    waves = {name: [] for name in names}

    def level(time):
        clock = int((time - 5e-9) // PERIOD)
        return -6e-3 + 0.05e-3 * clock + (2e-3 if (clock // 4) % 2 else -2e-3)

    state, changes = 0, []
    for edge_index in range(2, 280):
        edge = edge_index * PERIOD
        new = 1 if level(edge) > trip else 0
        if new != state:
            changes.append((edge + (rise_ns if new else fall_ns) * 1e-9, new))
            state = new
    for time in times:
        waves["time"].append(time)
        phase = time % PERIOD
        waves["clk_a"].append(supply if phase < PERIOD / 2 else 0.0)
        waves["sample_a"].append(supply if time < 10.5e-9 else 0.0)
        waves["cmp_en_a"].append(supply if time > 15e-9 else 0.0)
        waves["ramp_a"].append(0.1 + (level(time) if time >= 11e-9 else 0.0))
        waves["col_a"].append(0.9)
        dec = 0
        for when, value in changes:
            if time >= when:
                dec = value
        waves["dec_a"].append(supply * dec)
        waves["xcol.xcomparator.dip"].append(supply if 0.2e-9 <= phase < PERIOD / 2 else 0.0)
        waves["xcol.xcomparator.din"].append(supply if 0.3e-9 <= phase < PERIOD / 2 else 0.0)
    return waves


@pytest.mark.parametrize("rise, fall", [(0.5, 0.7), (0.7, 0.5)])
def test_delay_takes_the_slower_sign(rise, fall):
    figures = measure.delays(delay_waves(rise, fall), PERIOD, 1.2, 2e-3)
    assert figures["clock_to_output_ns"] == pytest.approx(0.7, abs=0.06)
    assert figures["delay_rise_ns"] == pytest.approx(rise, abs=0.06)
    assert figures["first_stage_ns"] == pytest.approx(0.2, abs=0.06)
    assert figures["trip_mv"] == pytest.approx(0.3, abs=0.06)
    assert abs(figures["overdrive_rise_mv"] - 2) < 0.2 and abs(figures["overdrive_fall_mv"] + 2) < 0.2


def test_delay_reports_the_largest_step_at_the_read_compares():
    waves = delay_waves(0.5, 0.7)
    assert measure.delays(waves, PERIOD, 1.2, 2e-3)["compare_step_ns"] == pytest.approx(0.05)
    # thin the record to 0.2 ns steps everywhere: the step inside the read compares shows
    thin = {name: values[::4] for name, values in waves.items()}
    assert measure.delays(thin, PERIOD, 1.2, 2e-3)["compare_step_ns"] == pytest.approx(0.2)


def test_delay_step_outside_the_read_compares_does_not_count():
    waves = delay_waves(0.5, 0.7)
    # drop every other point before the first compare: coarse there, 0.05 ns where the compares are read
    keep = [index for index, time in enumerate(waves["time"]) if time > 14e-9 or index % 2 == 0]
    thin = {name: [values[index] for index in keep] for name, values in waves.items()}
    assert measure.delays(thin, PERIOD, 1.2, 2e-3)["compare_step_ns"] == pytest.approx(0.05)


def test_delay_fails_when_the_trip_lies_outside_the_span():
    # the centre stops 2 mV below the trip, so no falling compare comes near 2 mV under it
    with pytest.raises(measure.MeasureError):
        measure.delays(delay_waves(0.5, 0.7, trip=9.5e-3), PERIOD, 1.2, 2e-3)


def test_delay_needs_both_decisions():
    waves = delay_waves(0.5, 0.7)
    waves["dec_a"] = [0.0] * len(waves["dec_a"])
    with pytest.raises(measure.MeasureError):
        measure.delays(waves, PERIOD, 1.2, 2e-3)


def test_waves_file(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    waves = measure.read_waves(tmp_path / "waves.txt")
    assert waves["a"] == [1.0, 3.0] and waves["time"][1] == pytest.approx(1e-9)


def test_garbled_waves_file_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(tmp_path / "waves.txt")
    (tmp_path / "run.sp").write_text(".param period=10n vdd=1.2 overdrive=2m\n")
    assert measure.main(["delay", str(tmp_path)]) == 1


def test_delay_ignores_clocks_without_compare():
    waves = delay_waves(0.5, 0.7)
    # a stale DEC on clocks with CMP_EN low must not move the trip
    for index, time in enumerate(waves["time"]):
        if 15e-9 < time < 400e-9:
            waves["cmp_en_a"][index] = 0.0
            waves["dec_a"][index] = 1.2
    figures = measure.delays(waves, PERIOD, 1.2, 2e-3)
    assert figures["trip_mv"] == pytest.approx(0.3, abs=0.06)


# pause

def pause_waves(first_compare, second_compare, idle_starts=(80,), idle_compares=True, pulsed=False):
    """Two trip-search rows with idle refreshes between them, on falling clock edges.

    The first row converts from clock 10 to 70, and the second starts at clock 191 and converts from clock 252.
    Each window, idle or the row's, samples for 26 clocks, held or pulsed two clocks in four, and then runs four
    refresh cycles."""

    def at(clock):
        return clock * PERIOD + PERIOD / 2

    sample, cmp_en = [(0, 0)], [(0, 0)]
    for start in [*idle_starts, 192]:
        if pulsed:
            for begin in range(start, start + 26, 4):
                sample += [(at(begin), 1), (at(begin + 2), 0)]
        else:
            sample += [(at(start), 1), (at(start + 26), 0)]
        for cycle in range(4):
            begin = start + 28 + 4 * cycle
            sample += [(at(begin), 1), (at(begin + 2), 0)]
            if idle_compares or start == 192:
                cmp_en += [(at(begin + 2), 1), (at(begin + 3), 0)]
    first, second = at(10), at(252)
    cmp_en += [(first, 1), (at(70), 0), (second, 1)]
    return {
        "clk": clock(330),
        "row_start": [(0, 0), (at(191) - 11.9e-9, 1), (at(191) - 1.9e-9, 0)],
        "sample": sample,
        "cmp_en": cmp_en,
        "conv": [(0, 0), (first + 0.2e-9, 1), (at(70), 0), (second + 0.2e-9, 1)],
        "crossed": [(0, 0), (first + (first_compare - 0.5) * PERIOD + 1.5e-9, 1), (at(70) + 1e-9, 0),
                    (second + (second_compare - 0.5) * PERIOD + 1.5e-9, 1)],
    }


def write_pause(folder, waves):
    write_vcd(folder / "probes.vcd", waves)
    (folder / "run.sp").write_text(".param period=10n trst=52n trow1=2055n\n.param trip_slope=0.05m trip_level=0.6m\n")


def test_pause_known_answer(tmp_path):
    # trips after 20 and after 4 steps of 0.05 mV, less 0.6 mV, give +0.4 mV and then -0.4 mV
    write_pause(tmp_path, pause_waves(21, 5))
    figures, reasons = measure.bench_figures("pause", tmp_path)
    assert reasons == []
    assert figures["offset_first_mv"] == pytest.approx(0.4)
    assert figures["offset_after_pause_mv"] == pytest.approx(0.4)
    assert figures["pause_drift_mv"] == pytest.approx(0.8)
    assert figures["idle_refreshes"] == 1


@pytest.mark.parametrize("pulsed", [False, True])
def test_pause_counts_each_idle_refresh(pulsed):
    assert measure.idle_refreshes(pause_waves(21, 21, pulsed=pulsed), PERIOD) == 1
    assert measure.idle_refreshes(pause_waves(21, 21, idle_starts=(80, 140), pulsed=pulsed), PERIOD) == 2


@pytest.mark.parametrize("idle_starts, idle_compares", [((), True), ((80,), False)])
def test_pause_without_idle_refresh_fails(tmp_path, capsys, idle_starts, idle_compares):
    waves = pause_waves(21, 25, idle_starts, idle_compares)
    assert measure.idle_refreshes(waves, PERIOD) == 0
    with pytest.raises(measure.MeasureError):
        measure._pause(waves, {"period": PERIOD, "trip_slope": 0.05e-3, "trip_level": 0.6e-3})
    write_pause(tmp_path, waves)
    assert measure.main(["pause", str(tmp_path)]) == 0
    assert "offset_after_pause_mv" not in capsys.readouterr().out


def test_pause_needs_two_rows():
    waves = pause_waves(21, 25)
    waves["conv"] = waves["conv"][:3]
    with pytest.raises(measure.MeasureError):
        measure.idle_refreshes(waves, PERIOD)
