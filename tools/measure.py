#!/usr/bin/env python3
"""Column figures from a bench's digital probes (probes.vcd) and its deck's parameters."""

import argparse
import math
import os
import re
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


# reading

def read_vcd(path):
    """{signal: [(time in s, 0, 1 or None)]} for every scalar wire of the dump."""
    text = Path(path).read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", text)
    if not scale:
        raise MeasureError(f"{path}: no $timescale")
    unit = int(scale[1]) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}[scale[2]]
    names = {code: name for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\S+)?\s+\$end", text)}
    if not names:
        raise MeasureError(f"{path}: no signals")
    body = text.split("$enddefinitions", 1)
    if len(body) < 2:
        raise MeasureError(f"{path}: no $enddefinitions")
    waves = {name: [] for name in names.values()}
    time = 0.0
    for word in body[1].split():
        if word.startswith("#"):
            time = int(word[1:]) * unit
        elif word[0] in "01xXzZ" and word[1:] in names:
            level = {"0": 0, "1": 1}.get(word[0])
            wave = waves[names[word[1:]]]
            if wave and wave[-1][0] == time:
                wave[-1] = (time, level)
            else:
                wave.append((time, level))
        elif word.startswith("$") or word.startswith("b"):
            continue
        else:
            raise MeasureError(f"{path}: unreadable value change {word!r}")
    return waves


def read_params(path):
    """Numeric .param values of a deck (plain numbers with SPICE suffixes only)."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)", line[6:]):
                number = spice_number(value)
                if number is not None:
                    found[name.lower()] = number
    return found


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", word.lower())
    if not match:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match[1]) * scale.get(match[2], 1.0)


def need(params, name):
    if name not in params:
        raise MeasureError(f"the deck has no numeric .param {name}")
    return params[name]


# waveforms

def level_at(wave, time):
    level = None
    for when, value in wave:
        if when > time:
            break
        level = value
    return level


def edges(wave, rising=True, after=-math.inf, before=math.inf):
    wanted = 1 if rising else 0
    found = []
    for (_, old), (when, new) in zip(wave, wave[1:]):
        if new == wanted and old == 1 - wanted and after <= when < before:
            found.append(when)
    return found


def first_edge(wave, rising=True, after=-math.inf, before=math.inf):
    found = edges(wave, rising, after, before)
    return found[0] if found else None


def read_waves(path):
    """{name: [values]} from an ngspice wrdata file with one time column and a header of vector names."""
    lines = Path(path).read_text().split("\n")
    names = [re.sub(r"^v\((.*)\)$", r"\1", word.lower()) for word in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header line starting with time")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} values for {len(names)} names")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: no data")
    return columns


def crossing(times, values, level, rising, after, before=math.inf):
    """First time after `after` that values cross `level` in the given direction, linearly interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after or times[index - 1] >= before:
            continue
        old, new = values[index - 1], values[index]
        if (old < level <= new) if rising else (old > level >= new):
            return times[index - 1] + (level - old) / (new - old) * (times[index] - times[index - 1])
    return None


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            share = (time - times[index - 1]) / span if span else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"no data at {time:.4g} s")


def delays(waves, period, supply, overdrive):
    """Clock-to-DEC delay, first-stage time and the overdrives used, at compares near +-overdrive from the trip.

    A compare is a rising clock edge with CMP_EN high. Its column-referred input is the ramp's and the column's change
    since the last sample opened. The
    trip is taken midway between the highest input that left DEC low and the lowest that set it. Among the compares
    that toggled DEC, the rising and the falling one whose input lies nearest the overdrive from the trip are used;
    one more than 0.25 mV from it means that the trip lies outside the record's span, and nothing is measured.
    compare_step_ns is the largest time step of the record from either compare's clock edge to its DEC crossing."""
    times, half = waves["time"], supply / 2
    opened = None
    for index in range(1, len(times)):
        if waves["sample_a"][index - 1] > half >= waves["sample_a"][index]:
            opened = times[index]
    if opened is None:
        raise MeasureError("SAMPLE never opens in the record")
    start = value_at(times, waves["ramp_a"], opened) + value_at(times, waves["col_a"], opened)
    compares, edge = [], crossing(times, waves["clk_a"], half, True, opened)
    while edge is not None and edge + 0.45 * period < times[-1]:
        if value_at(times, waves["cmp_en_a"], edge) > half:
            level = value_at(times, waves["ramp_a"], edge) + value_at(times, waves["col_a"], edge) - start
            compares.append((edge, level, value_at(times, waves["dec_a"], edge + 0.45 * period) > half))
        edge = crossing(times, waves["clk_a"], half, True, edge + period / 2)
    low = [level for _, level, crossed in compares if not crossed]
    high = [level for _, level, crossed in compares if crossed]
    if not low or not high:
        raise MeasureError("DEC never took both values")
    trip = (max(low) + min(high)) / 2
    found = {}
    for (_, _, before), (edge, level, after) in zip(compares, compares[1:]):
        if before == after:
            continue
        sign = "rise" if after else "fall"
        distance = abs(abs(level - trip) - overdrive)
        if sign not in found or distance < found[sign][0]:
            found[sign] = (distance, edge, level - trip)
    if set(found) != {"rise", "fall"}:
        raise MeasureError("DEC did not toggle both ways")
    for sign, (distance, _, _) in found.items():
        if distance > 0.25e-3:
            raise MeasureError(f"no {sign} compare within 0.25 mV of the overdrive from the trip: is the trip inside the record's span?")
    figures, steps = {}, []
    for sign, (_, edge, drive) in found.items():
        output = crossing(times, waves["dec_a"], half, sign == "rise", edge, edge + period)
        stage = [crossing(times, waves[node], half, True, edge, edge + period) for node in ("xcol.xcomparator.dip", "xcol.xcomparator.din")]
        if output is None or None in stage:
            raise MeasureError(f"no DEC or first-stage edge after the compare at {edge:.4g} s")
        steps += [later - earlier for earlier, later in zip(times, times[1:]) if later > edge and earlier < output]
        figures[f"delay_{sign}_ns"] = (output - edge) * 1e9
        figures[f"stage_{sign}_ns"] = (min(stage) - edge) * 1e9
        figures[f"overdrive_{sign}_mv"] = drive * 1e3
    figures["trip_mv"] = trip * 1e3
    figures["clock_to_output_ns"] = max(figures["delay_rise_ns"], figures["delay_fall_ns"])
    figures["first_stage_ns"] = max(figures["stage_rise_ns"], figures["stage_fall_ns"])
    figures["compare_step_ns"] = max(steps) * 1e9
    return figures


# calibration

def decisions(waves, period):
    """(time of the compare, DEC after it) for every calibration or refresh compare.

    Those compares are the ones whose clock edge comes one period after SAMPLE was high; the settle and conversion
    compares follow clocks with SAMPLE low."""
    found = []
    for edge in edges(waves["clk"]):
        if level_at(waves["cmp_en"], edge) == 1 and level_at(waves["sample"], edge - period) == 1 and level_at(waves["sample"], edge) == 0:
            value = level_at(waves["dec"], edge + 0.45 * period)
            if value is None:
                raise MeasureError(f"DEC is unknown after the compare at {edge:.4g} s")
            found.append((edge, value))
    return found


def settle_time(steps):
    """Time of the first decision after which no three decisions in a row go the same way."""
    if not steps:
        raise MeasureError("no calibration decisions")
    start = max(len(steps) - 2, 0)
    for index in range(len(steps) - 3, -1, -1):
        if steps[index][1] == steps[index + 1][1] == steps[index + 2][1]:
            break
        start = index
    return steps[start][0]


def settle_clocks(waves, period):
    """Clocks from the last release of rst_n to the later of READY and the settled loop."""
    releases = edges(waves["rst_n"])
    if not releases:
        raise MeasureError("rst_n never rises")
    release = releases[-1]
    ready = first_edge(waves["ready"], after=release)
    if ready is None:
        raise MeasureError("READY never rises")
    settled = max(ready, settle_time(decisions(waves, period)))
    return math.ceil((settled - release) / period - 1e-6)


# trip search

def trip_offset(waves, period, slope, level, row=-1):
    """Column-referred offset, in V, from one trip-search row (the last by default).

    The ramp starts to rise when CONV rises and gains `slope` a clock, so at the k-th compare it has risen by
    slope * (k - 0.5). The trip lies between the compare that first sets CROSSED and the one before it."""
    starts = edges(waves["conv"])
    if not starts:
        raise MeasureError("CONV never rises")
    start = starts[row]
    end = first_edge(waves["conv"], rising=False, after=start) or math.inf
    crossed = first_edge(waves["crossed"], after=start, before=end)
    if crossed is None:
        raise MeasureError("the trip search found no trip")
    compares = [edge for edge in edges(waves["clk"], after=start, before=crossed)]
    if not compares:
        raise MeasureError("CROSSED rose before the first compare of the row")
    count = len(compares)
    if count == 1:
        raise MeasureError("the trip search tripped on its first clock")
    return slope * (count - 1) - level


# idle refresh

# SAMPLE stays low for at most a compare and a pump within a refresh, and for about IDLE_REFRESH_CLOCKS between two.
REFRESH_GAP_CLOCKS = 10


def idle_refreshes(waves, period):
    """Idle refreshes between the end of the first row's CONV and the row start of the last row.

    SAMPLE pulses with gaps of at most REFRESH_GAP_CLOCKS form one burst, and a burst followed by at least one compare
    before the next burst or the row start is an idle refresh."""
    starts = edges(waves["conv"])
    if len(starts) < 2:
        raise MeasureError("fewer than two rows")
    pause = first_edge(waves["conv"], rising=False, after=starts[0], before=starts[-1])
    if pause is None:
        raise MeasureError("the first row's CONV never falls")
    requests = edges(waves["row_start"], after=pause, before=starts[-1])
    if not requests:
        raise MeasureError("no row start between the two rows")
    end = requests[-1]
    bursts, last_fall = [], None
    for rise in edges(waves["sample"], after=pause, before=end):
        if last_fall is None or rise - last_fall > REFRESH_GAP_CLOCKS * period:
            bursts.append(rise)
        last_fall = first_edge(waves["sample"], rising=False, after=rise) or end
    count = 0
    for burst, limit in zip(bursts, bursts[1:] + [end]):
        if any(level_at(waves["cmp_en"], edge) == 1 for edge in edges(waves["clk"], after=burst, before=limit)):
            count += 1
    return count


# conversion

def gray_to_binary(bits):
    value, previous = 0, 0
    for bit in bits:
        previous ^= bit
        value = value * 2 + previous
    return value


def codes(waves, width=8):
    """The code that the count latches hold at the end of each CONV window.

    A record may stop inside its last window once that row has crossed. That code is read at the end of the
    record, which must hold two rising clock edges after CROSSED rose, so that the latches have closed."""
    found = []
    for start in edges(waves["conv"]):
        end = first_edge(waves["conv"], rising=False, after=start)
        if end is None:
            crossed = first_edge(waves["crossed"], after=start)
            if crossed is None:
                raise MeasureError(f"the record stops in the CONV window from {start:.4g} s before CROSSED rose")
            if len(edges(waves["clk"], after=crossed)) < 2:
                raise MeasureError(f"the record stops less than two clocks after CROSSED rose at {crossed:.4g} s")
            end = math.inf
        bits = [level_at(waves[f"q{index}"], end) for index in range(width - 1, -1, -1)]
        if None in bits:
            raise MeasureError(f"a count latch is unknown at {end:.4g} s")
        found.append(gray_to_binary(bits))
    return found


def code_errors(found, levels, lsb, full_scale=255):
    """Error of each code against the ideal code of its signal, in LSB. Signals past either end expect that end."""
    if len(found) != len(levels):
        raise MeasureError(f"{len(found)} codes for {len(levels)} levels")
    errors = []
    for code, signal in zip(found, levels):
        ideal = min(max(signal / lsb, 0.0), float(full_scale))
        errors.append(code - ideal)
    return errors


# benches

def _levels(params, count):
    return [need(params, f"level{index}") for index in range(1, count + 1)]


def _trip(waves, params, row=-1):
    return trip_offset(waves, need(params, "period"), need(params, "trip_slope"), need(params, "trip_level"), row)


def _calibration(waves, params):
    offset = _trip(waves, params)
    return {"residual_offset_mv": abs(offset) * 1e3, "residual_signed_mv": offset * 1e3}


def _drift(waves, params):
    first, last = _trip(waves, params, row=0), _trip(waves, params, row=-1)
    return {"offset_first_mv": first * 1e3, "offset_last_mv": last * 1e3, "offset_drift_mv": abs(last - first) * 1e3}


def _pause(waves, params):
    refreshes = idle_refreshes(waves, need(params, "period"))
    if not refreshes:
        raise MeasureError("no idle refresh ran between the two rows")
    first, after = _trip(waves, params, row=0), _trip(waves, params, row=-1)
    return {
        "offset_first_mv": first * 1e3,
        "offset_after_pause_mv": abs(after) * 1e3,
        "pause_drift_mv": abs(after - first) * 1e3,
        "idle_refreshes": refreshes,
    }


def _codes(waves, params):
    count = int(need(params, "rows"))
    found = codes(waves)[:count]
    errors = code_errors(found, _levels(params, count), need(params, "lsb"))
    figures = {}
    for index, (code, error) in enumerate(zip(found, errors), 1):
        figures[f"code{index}"] = code
        figures[f"error{index}_lsb"] = error
    figures["code_error_lsb"] = max(abs(error) for error in errors)
    return figures


# Each bench's figures, in groups: a group that can't be measured is left out, so its rows fail.
BENCHES = {
    "calibration": [lambda waves, params: {"settle_clocks": settle_clocks(waves, need(params, "period"))}, _calibration],
    "powerup": [lambda waves, params: {"settle_clocks": settle_clocks(waves, need(params, "period"))}, _calibration],
    "uncalibrated": [lambda waves, params: {"uncal_offset_mv": _trip(waves, params) * 1e3}],
    "drift": [_drift],
    "pause": [_pause],
    "conversion5": [_codes],
    "conversion3": [_codes],
    "stale": [_codes],
    "range": [_codes],
    "returning": [_codes, _calibration],
    "delay": [lambda waves, params: delays(waves, need(params, "period"), need(params, "vdd"), need(params, "overdrive"))],
}


# benches whose deck writes analog figures beside its probes, one "name value" a line in analog.txt
ANALOG = {"calibration"}


def read_analog(path):
    """{name: value} from a deck's analog.txt."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: missing")
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or spice_number(words[1]) is None:
            raise MeasureError(f"{path}: line {number} is not a name and a number")
        found[words[0]] = spice_number(words[1])
    if not found:
        raise MeasureError(f"{path}: empty")
    return found


def bench_figures(name, folder):
    """(figures, reasons): what could be measured, and why the rest could not."""
    if name not in BENCHES:
        raise MeasureError(f"no bench {name}")
    folder = Path(folder)
    params = read_params(folder / "run.sp")
    if name == "delay":
        waves = read_waves(folder / "waves.txt")
    else:
        waves = read_vcd(folder / "probes.vcd")
    figures, reasons = {}, []
    for group in BENCHES[name]:
        try:
            figures |= group(waves, params)
        except MeasureError as error:
            reasons.append(str(error))
    if name in ANALOG:
        try:
            figures |= read_analog(folder / "analog.txt")
        except MeasureError as error:
            reasons.append(str(error))
    return figures, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder", file=sys.stderr)
        return 2
    try:
        figures, reasons = bench_figures(args.bench, folder)
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for reason in reasons:
        print(f"not measured: {reason}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
