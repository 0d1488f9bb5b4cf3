#!/usr/bin/env python3
"""Behavioural model of the snipslope column and of a 1000-column array, with parameters from block runs."""

import bisect
import math
import random
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

PERIOD = 10e-9
LSB = 3.125e-3
VBIAS = 0.45
RESIDUAL_LIMIT = 1.5e-3

# sequencer parameters (rtl/sequencer.sv)
RESET_CLOCKS = 16
CYCLE_SAMPLE_CLOCKS = 2
COMPARE_CLOCKS = 1
DESCENT_STEPS = (128, 64, 32, 16, 16, 8, 8, 4, 2, 1)
COARSE_RATIO = 8
FINE_DITHER_CYCLES = 4
TRIM_DITHER_CYCLES = 16
ROW_SAMPLE_CLOCKS = 28
REFRESH_CYCLES = 4
REFRESH_PUMP_CLOCKS = 1
SETTLE_CLOCKS = 16
ROW_CLOCKS = 324
IDLE_REFRESH_CLOCKS = 2000
ROW_TIME = 20e-6

# calibration bench timing (benches/calibration.sp): reset release and row start
BENCH_RESET = 52e-9
BENCH_ROW_START = 1735e-9

# row clock at which the column moves to its signal, after the last refresh compare (benches/lib/rows.inc)
COLUMN_STEP_CLOCK = 43

# array drivers, in ohm, as the datasheet states them
ARRAY_COLUMNS = 1000
RAMP_DRIVER = 1.0
VBIAS_DRIVER = 20.0

# array cases
EDGE_SHARE = 0.5
RELEASES = (1.5e-3, 0.2e-3)
MOVING_INPUTS = (1, 10)
STILL_REFRESHES_BEFORE = 8
STILL_REFRESHES_LIMIT = 100

ARRAY_SEED = 20
NOISE_SEED = 7
MISMATCH_SEEDS = (1, 2, 3, 4, 5)


class ModelError(Exception):
    pass


# block-run figures

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def read_figures(path, names=None):
    """{name: value} from the "name = value" lines of a block run's log.

    Every such line must hold one number, and every name asked for must be there."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no block-run log")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise ModelError(f"{path}: line {number} is not a number: {line.strip()!r}") from None
    missing = [name for name in names or () if name not in figures]
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    return figures


def interpolate(x, points):
    """Linear interpolation in a sorted [(x, y)] table, held at its end values outside it."""
    xs = [point[0] for point in points]
    if x <= xs[0]:
        return points[0][1]
    if x >= xs[-1]:
        return points[-1][1]
    index = bisect.bisect_right(xs, x)
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# parameters

@dataclass
class Parameters:
    divider: float                 # a = dV(GP)/dV(column)
    trip_table: list               # [(VC, trip after one compare, column-referred)], nominal devices
    history: float                 # trip of a trip search's crossing compare where one compare balances, gate-referred
    offset_sigma: float            # random gate-referred offset, one sigma
    steps: dict                    # {(leg, direction): [(VC, signed VC change of a one-clock window)]}
    droop: list                    # [(VC, dVC/dt in V/s with the pump idle)]
    noise_sigma: float             # decision noise at the gate, one sigma (.noise estimate)
    vc_reset: float = VBIAS        # VC after PRESET
    vref: float = VBIAS            # compensation reference, sampled from VBIAS
    kick: dict = None              # line kicks of one deciding column and a held column's pickup, from array_kick
    settling: dict = None          # {(leg, direction): [(time from supply, settled fraction)]}, from bias_settling
    leakage: list = None           # [(GP level, d(GP - GN)/dt in V/s with both held)], from gate_leakage
    notes: list = field(default_factory=list)


LEGS = ("coarse", "fine", "trim")
VC_LEVELS = 5
TRIP_VCS = (250, 350, 400, 450, 500, 550, 650)
SETTLING_US = (20, 50, 100, 150, 200, 300, 400, 500, 600, 800, 1000, 1200, 1500, 2000, 3000)
LEAK_MV = (50, 60, 75, 100, 125, 150, 200, 250, 300, 350, 400, 450)

# figures that each block run must print
TRIP_NAMES = [f"trip_one_vc{vc}_mv" for vc in TRIP_VCS] + ["vc_null_mv", "trip_run_null_mv"]
SEED_NAMES = ["trip_one_vc450_mv"]
PUMP_NAMES = [f"pump{level}_{name}" for level in range(1, VC_LEVELS + 1)
              for name in ["vc_mv", "droop_mv_per_us"] + [f"{leg}_{way}_mv" for leg in LEGS for way in ("up", "down")]]
KICK_NAMES = ["ramp_kick_peak_mv", "ramp_kick_next_uv", "vbias_kick_peak_uv", "vbias_kick_next_uv",
              "vbias_to_gates", "vbias_to_vref"]
SETTLING_NAMES = [f"bias_{leg}_{way}_t{time}us" for leg in LEGS for way in ("up", "down") for time in SETTLING_US]
LEAK_NAMES = ["c_gp_ff", "c_gn_ff"] + [f"leak_{gate}{level}_pa" for level in LEAK_MV for gate in ("gp", "gn")]
BLOCK_FIGURES = {
    "sampler_ratio": ["divider_ratio"],
    "comparator_trip": TRIP_NAMES,
    "comparator_noise": ["noise_gate_uv", "integration_ns"],
    "pump_steps": PUMP_NAMES,
    "array_kick": KICK_NAMES,
    "bias_settling": SETTLING_NAMES,
    "gate_leakage": LEAK_NAMES,
}


def parameters_from_runs(folder, seeds=MISMATCH_SEEDS):
    """Parameters from the block-run logs of one corner in `folder`."""
    folder = Path(folder)
    ratio = read_figures(folder / "sampler_ratio.log", ["divider_ratio"])["divider_ratio"]
    if not 0.1 < ratio < 1.0:
        raise ModelError(f"divider ratio {ratio} is outside 0.1 to 1")

    trips = read_figures(folder / "comparator_trip.log", TRIP_NAMES)
    table = [(vc / 1000, trips[f"trip_one_vc{vc}_mv"] * 1e-3) for vc in TRIP_VCS]
    history = ratio * trips["trip_run_null_mv"] * 1e-3

    samples = [read_figures(folder / f"comparator_seed{seed}.log", SEED_NAMES)["trip_one_vc450_mv"] * 1e-3
               for seed in seeds]
    if len(samples) < 3:
        raise ModelError("the offset sigma needs three mismatch samples or more")
    sigma = ratio * statistics.stdev(samples)

    pump = read_figures(folder / "pump_steps.log", PUMP_NAMES)
    levels = [pump[f"pump{level}_vc_mv"] * 1e-3 for level in range(1, VC_LEVELS + 1)]
    steps = {(leg, way): [(vc, pump[f"pump{level}_{leg}_{way}_mv"] * 1e-3) for level, vc in enumerate(levels, 1)]
             for leg in LEGS for way in ("up", "down")}
    droop = [(vc, pump[f"pump{level}_droop_mv_per_us"] * 1e3) for level, vc in enumerate(levels, 1)]
    middle = min(levels, key=lambda vc: abs(vc - VBIAS))

    noise = read_figures(folder / "comparator_noise.log", ["noise_gate_uv", "integration_ns"])["noise_gate_uv"] * 1e-6
    return Parameters(divider=ratio, trip_table=table, history=history, offset_sigma=sigma, steps=steps, droop=droop,
                      noise_sigma=noise, vc_reset=middle,
                      notes=["decision noise is a .noise estimate, as ngspice has no periodic noise analysis"])


def read_array_runs(folder, p):
    """The array's line kicks and bias settling from the block runs in `folder`, added to `p`.

    They are read apart from the column's parameters, so that the transfer of a run made
    before these block runs existed can still be drawn."""
    folder = Path(folder)
    kick = read_figures(folder / "array_kick.log", KICK_NAMES)
    p.kick = {"ramp": kick["ramp_kick_next_uv"] * 1e-6, "vbias": kick["vbias_kick_next_uv"] * 1e-6,
              "vbias_to_gates": kick["vbias_to_gates"], "vbias_to_vref": kick["vbias_to_vref"]}
    settling = read_figures(folder / "bias_settling.log", SETTLING_NAMES)
    p.settling = {(leg, way): [(time * 1e-6, settling[f"bias_{leg}_{way}_t{time}us"]) for time in SETTLING_US]
                  for leg in LEGS for way in ("up", "down")}
    for table in p.settling.values():
        if not all(-0.01 <= fraction <= 1.1 for _, fraction in table):
            raise ModelError(f"{folder / 'bias_settling.log'}: a settled fraction outside -0.01 to 1.1")

    leak = read_figures(folder / "gate_leakage.log", LEAK_NAMES)
    if not (leak["c_gp_ff"] > 0 and leak["c_gn_ff"] > 0):
        raise ModelError(f"{folder / 'gate_leakage.log'}: a gate capacitance that is not positive")
    p.leakage = [(level * 1e-3, leak[f"leak_gp{level}_pa"] / leak["c_gp_ff"] * 1e3
                  - leak[f"leak_gn{level}_pa"] / leak["c_gn_ff"] * 1e3) for level in LEAK_MV]
    p.notes.append("the ramp and VBIAS lines are lumped at their drivers, with no resistance along the row")
    return p


def share_resistance(driver, columns=ARRAY_COLUMNS):
    """One column's share of a line that a driver of `driver` ohm feeds across `columns` columns."""
    return driver * columns


# offset before calibration

def offset_systematic(p):
    """Gate-referred trip of one compare after a sample with VC at VREF, nominal devices."""
    return p.divider * interpolate(p.vref, p.trip_table)


def column_offsets(p, count, seed=ARRAY_SEED):
    """Random gate-referred offsets of `count` columns, drawn from the measured sigma."""
    draw = random.Random(seed)
    return [draw.gauss(0.0, p.offset_sigma) for _ in range(count)]


# compensation

def compensation(p, vc):
    """kc(VC) (VC - VREF) at the gate, read from the trip table, so that kc is the chord gain from VREF.

    Outside the table the compensation is held at its end value, as the pair runs out of steering."""
    return p.divider * (interpolate(vc, p.trip_table) - interpolate(p.vref, p.trip_table))


def kc(p, vc, delta=0.01):
    """Slope of the gate offset against VC, in V/V."""
    return (compensation(p, vc + delta) - compensation(p, vc - delta)) / (2 * delta)


def trip_gate(p, vc, offset, history=0.0):
    return offset_systematic(p) + offset + compensation(p, vc) + history


# pump and hold

def settled_fraction(p, leg, up, time):
    """The pump current's share of its final value at `time` after the supply, 1 for settled currents (time None)."""
    if time is None:
        return 1.0
    if p.settling is None:
        raise ModelError("no bias settling run read")

    # A leg that is still off reads a few pA of leakage either way, which never reverses a step.
    return max(0.0, interpolate(time, p.settling[(leg, "up" if up else "down")]))


def pump_step(p, leg, up, clocks, vc, time=None):
    """Signed change of VC from a window of `clocks` clocks, scaled from the one-clock step at this VC.

    `time` is the time from the supply, for currents that are still settling."""
    step = interpolate(vc, p.steps[(leg, "up" if up else "down")])
    return clocks * step * settled_fraction(p, leg, up, time)


def droop(p, vc, seconds):
    return interpolate(vc, p.droop) * seconds


# calibration

def calibration_cycles():
    """(leg, pump clocks) of every calibration cycle, in the sequencer's order."""
    cycles = []
    for step in DESCENT_STEPS:
        if step >= COARSE_RATIO:
            cycles.append(("coarse", step // COARSE_RATIO))
        else:
            cycles.append(("fine", step))
    cycles += [("fine", 1)] * FINE_DITHER_CYCLES
    cycles += [("trim", 1)] * TRIM_DITHER_CYCLES
    return cycles


def run_cycle(p, vc, offset, leg, clocks, noise, moving=0.0, time=None):
    """One cycle: sample, one compare (DEC high when the trip lies below the input), then the pump.

    The input is zero at the sample and `moving` (column-referred) at the compare.
    DEC high fires the down leg (cells/column_logic.sp)."""
    crossed = p.divider * moving > trip_gate(p, vc, offset) + noise
    vc += droop(p, vc, (CYCLE_SAMPLE_CLOCKS + COMPARE_CLOCKS) * PERIOD)
    vc += pump_step(p, leg, not crossed, clocks, vc, time)
    vc += droop(p, vc, clocks * PERIOD)
    return vc, crossed


def refresh(p, vc, offset=0.0, idle=0.0, moving=0.0, draw=None, time=None):
    """A row or idle refresh: the hold droops over `idle`, then the trim cycles run.

    Returns VC and the VC and decision of every cycle."""
    vc += droop(p, vc, max(idle, 0.0))
    levels, decisions = [], []
    for cycle in range(REFRESH_CYCLES):
        at = None if time is None else time + cycle * (CYCLE_SAMPLE_CLOCKS + COMPARE_CLOCKS + REFRESH_PUMP_CLOCKS) * PERIOD
        vc, crossed = run_cycle(p, vc, offset, "trim", 1, draw() if draw else 0.0, moving, at)
        levels.append(vc)
        decisions.append(crossed)
    return vc, levels, decisions


@dataclass
class Column:
    vc: float
    residual: float                # conversion trip after the first row refresh, column-referred
    decisions: list
    trace: list                    # column-referred trip after each cycle
    ripple: float


def calibrate(p, offset=0.0, noise=None, release=None):
    """Calibration and the first row refresh of one column, as in the calibration bench.

    `noise` is a random.Random for decision noise, or None for a noise-free column. `release`
    is the time from the supply to the release of rst_n, for pump currents that are still
    settling, or None for settled currents."""
    vc = p.vc_reset
    decisions, trace = [], []

    def sample():
        return noise.gauss(0.0, p.noise_sigma) if noise else 0.0

    def since_supply(clocks):
        return None if release is None else release + clocks * PERIOD

    clocks = RESET_CLOCKS
    for leg, width in calibration_cycles():
        vc, crossed = run_cycle(p, vc, offset, leg, width, sample(), time=since_supply(clocks))
        decisions.append(crossed)
        trace.append(trip_gate(p, vc, offset) / p.divider)
        clocks += CYCLE_SAMPLE_CLOCKS + COMPARE_CLOCKS + width
    dither = trace[-TRIM_DITHER_CYCLES // 2:]
    ripple = max(dither) - min(dither)

    # wait for the row, then its sample window and refresh cycles
    idle = BENCH_ROW_START - BENCH_RESET - clocks * PERIOD + ROW_SAMPLE_CLOCKS * PERIOD
    row_refresh = since_supply((BENCH_ROW_START - BENCH_RESET) / PERIOD + ROW_SAMPLE_CLOCKS)
    vc, levels, refreshed = refresh(p, vc, offset, idle, draw=sample, time=row_refresh)
    decisions += refreshed
    trace += [trip_gate(p, level, offset) / p.divider for level in levels]

    residual = row_trip(p, vc, offset)
    return Column(vc=vc, residual=residual, decisions=decisions, trace=trace, ripple=ripple)


def row_trip(p, vc, offset=0.0):
    """Column-referred trip of a conversion's crossing compare with VC held at `vc`."""
    return trip_gate(p, vc, offset, p.history) / p.divider


def converged(column, limit=RESIDUAL_LIMIT):
    return abs(column.residual) <= limit


# residual and droop

def droop_column(p, vc, seconds):
    """Column-referred trip change from the hold's leakage over `seconds`."""
    return kc(p, vc) * droop(p, vc, seconds) / p.divider


def trim_step_column(p, vc):
    """Column-referred trip change of one trim step up at `vc`."""
    return abs(kc(p, vc) * pump_step(p, "trim", True, 1, vc)) / p.divider


# shared lines

def kick_error(p, share):
    """Column-referred input error of a column that compares one clock after `share` of the array decided high.

    Every column's share of a line carries the array's mean kick, so the line moves by `share`
    times one column's kick, high less low, at the next compare. The ramp reaches GP as the
    column does. VBIAS reaches the gates and the compensation reference only through the open
    switches, and a rise of the reference acts as a fall of VC. Positive is an early crossing."""
    if p.kick is None:
        raise ModelError("no array kick run read")
    ramp = share * p.kick["ramp"]
    pickup = p.kick["vbias_to_gates"] + kc(p, p.vref) * p.kick["vbias_to_vref"]
    vbias = share * p.kick["vbias"] * pickup / p.divider
    return ramp + vbias


# refresh with a moving input

def moving_refresh(p, moving, offset=0.0):
    """(trip shift left on VC, shift of the next row after its own refresh, still refreshes to undo it)
    for one idle refresh whose input moves by `moving` between each sample and its compare.

    The column first runs still idle refreshes until its dither repeats. A shift counts as undone
    within one trim step. The next row's own refresh is the first still refresh."""
    idle = IDLE_REFRESH_CLOCKS * PERIOD
    vc = calibrate(p, offset).vc
    for _ in range(STILL_REFRESHES_BEFORE):
        vc = refresh(p, vc, offset, idle)[0]
    before = row_trip(p, vc, offset)

    vc = refresh(p, vc, offset, idle, moving)[0]
    shift = row_trip(p, vc, offset) - before
    next_row = row_trip(p, refresh(p, vc, offset, idle)[0], offset) - before
    tolerance = trim_step_column(p, vc)
    for count in range(STILL_REFRESHES_LIMIT + 1):
        if abs(row_trip(p, vc, offset) - before) <= tolerance:
            return shift, next_row, count
        vc = refresh(p, vc, offset, idle)[0]
    raise ModelError(f"a refresh with the input moving by {moving * 1e3:.3g} mV is not undone "
                     f"in {STILL_REFRESHES_LIMIT} still refreshes")


# array

def array(p, columns=ARRAY_COLUMNS, seed=ARRAY_SEED, with_noise=True, release=None):
    """Residual offsets, column-referred, of an array whose columns share no state."""
    offsets = column_offsets(p, columns, seed)
    noise = random.Random(NOISE_SEED) if with_noise else None
    return [calibrate(p, offset, noise, release).residual for offset in offsets]


def percentile(values, share):
    ordered = sorted(values)
    position = share * (len(ordered) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (ordered[high] - ordered[low]) * (position - low)


# crossing drift of the held gates

def conv_start_clock():
    return ROW_SAMPLE_CLOCKS + REFRESH_CYCLES * (CYCLE_SAMPLE_CLOCKS + COMPARE_CLOCKS + REFRESH_PUMP_CLOCKS) + SETTLE_CLOCKS


def gate_drift(p, gp):
    """d(GP - GN)/dt in V/s with GP at `gp` and GN at VBIAS."""
    if p.leakage is None:
        raise ModelError("no gate leakage run read")
    return interpolate(gp, p.leakage)


def crossing_drift(p, signal, clocks):
    """Column-referred drift of GP - GN from the row's last sample to the end of CONV clock `clocks`,
    for a column `signal` below its reset level. Positive moves the crossing earlier.

    GP sits at VBIAS until the column moves, at VBIAS less the divided signal until CONV,
    and then rises with the ramp. GN stays at VBIAS."""
    conv = conv_start_clock()
    last_sample = conv - SETTLE_CLOCKS - COMPARE_CLOCKS - 1
    level = VBIAS - p.divider * signal
    drift = gate_drift(p, VBIAS) * (COLUMN_STEP_CLOCK - last_sample) * PERIOD
    drift += gate_drift(p, level) * (conv - COLUMN_STEP_CLOCK) * PERIOD
    for clock in range(clocks):
        drift += gate_drift(p, level + p.divider * (clock + 0.5) * LSB) * PERIOD
    return drift / p.divider


# transfer

def transfer(p, column, levels=1024, ramp_start=0.1, span=0.8):
    """Codes of a column against the signal, for `levels` signals across the span.

    The ramp rises one LSB a clock from half an LSB below the first decision, and the
    trip moves with the hold's droop and, when a gate leakage run was read, with the
    held gates' drift over the row."""
    codes = []
    for index in range(levels):
        signal = span * (index + 0.5) / levels
        code = 255
        if p.leakage is not None:
            drift = crossing_drift(p, signal, 0)
            level = VBIAS - p.divider * signal
        for clock in range(256):
            rise = (clock + 0.5) * LSB
            trip = column.residual + droop_column(p, column.vc, (clock + 1) * PERIOD)
            if p.leakage is not None:
                drift += gate_drift(p, level + p.divider * rise) * PERIOD / p.divider
                trip -= drift
            if rise - signal > trip:
                code = clock
                break
        codes.append((signal, code))
    return codes


def transitions(p, column, iterations=4):
    """[(code, signal at which the code starts)] for codes 1 to 255, column-referred.

    Code k starts where the column no longer crosses at clock k - 1, so the signal is the
    ramp's rise at that clock less the trip there. The trip moves with the signal through
    the gates' drift, which is small, so a few fixed-point steps find it."""
    found = []
    for code in range(1, 256):
        clock = code - 1
        rise = (clock + 0.5) * LSB
        base = column.residual + droop_column(p, column.vc, (clock + 1) * PERIOD)
        signal = rise - base
        for _ in range(iterations if p.leakage is not None else 0):
            signal = rise - base + crossing_drift(p, signal, clock + 1)
        found.append((code, signal))
    return found


def linearity(found):
    """(INL, DNL) in LSB from [(code, signal at which the code starts)], endpoint fit."""
    found = sorted(found)
    if len(found) < 3:
        raise ModelError("fewer than three code transitions")
    (first_code, first), (last_code, last) = found[0], found[-1]
    width = (last - first) / (last_code - first_code)
    inl = max(abs((signal - first) / width - (code - first_code)) for code, signal in found)
    dnl = max(abs((b - a) / width / (cb - ca) - 1) for (ca, a), (cb, b) in zip(found, found[1:]))
    return inl, dnl

# figures

def figures(p):
    """The model's printed figures for one corner."""
    nominal = calibrate(p)
    residuals = array(p)
    found = {
        "model_residual_mv": nominal.residual * 1e3,
        "kc_at_vref": kc(p, p.vref),
        "divider_ratio": p.divider,
        "offset_systematic_mv": offset_systematic(p) / p.divider * 1e3,
        "offset_sigma_mv": p.offset_sigma / p.divider * 1e3,
        "history_mv": p.history / p.divider * 1e3,
        "ripple_mv": nominal.ripple * 1e3,
        "droop_row_mv": droop_column(p, nominal.vc, ROW_TIME) * 1e3,
        "droop_idle_mv": droop_column(p, nominal.vc, IDLE_REFRESH_CLOCKS * PERIOD) * 1e3,
        "noise_sigma_mv": p.noise_sigma / p.divider * 1e3,
        "fpn_sigma_lsb": statistics.pstdev(residuals) / LSB,
        "residual_p999_mv": percentile([abs(value) for value in residuals], 0.999) * 1e3,
        "columns_over_limit": sum(abs(value) > RESIDUAL_LIMIT for value in residuals),
    }

    # shared lines
    edge = kick_error(p, EDGE_SHARE)
    found["ramp_kick_next_uv"] = p.kick["ramp"] * 1e6
    found["vbias_kick_next_uv"] = p.kick["vbias"] * 1e6
    found["kick_error_half_array_uv"] = edge * 1e6
    found["kick_error_half_array_lsb"] = edge / LSB

    # reset release before the bias has settled
    for release in RELEASES:
        name = f"release_{release * 1e6:.0f}us"
        found[f"{name}_fine_up_fraction"] = settled_fraction(p, "fine", True, release)
        found[f"{name}_fine_down_fraction"] = settled_fraction(p, "fine", False, release)
        found[f"{name}_residual_mv"] = calibrate(p, release=release).residual * 1e3
        late = array(p, release=release)
        found[f"{name}_residual_p999_mv"] = percentile([abs(value) for value in late], 0.999) * 1e3

    # crossing drift and the transfer
    full_scale = 256 * LSB
    found["fullscale_drift_lsb"] = crossing_drift(p, full_scale, 256) / LSB
    found["midspan_drift_lsb"] = crossing_drift(p, full_scale / 2, 128) / LSB
    inl, dnl = linearity(transitions(p, nominal))
    found["inl_lsb"] = inl
    found["dnl_lsb"] = dnl

    # idle refresh with a moving input
    for lsbs in MOVING_INPUTS:
        shift, next_row, count = moving_refresh(p, lsbs * LSB)
        found[f"refresh_moving_{lsbs}lsb_shift_mv"] = shift * 1e3
        found[f"refresh_moving_{lsbs}lsb_next_row_mv"] = next_row * 1e3
        found[f"refresh_moving_{lsbs}lsb_still_refreshes"] = count
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "transfer":
        print("usage: column_model.py transfer RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        p = read_array_runs(argv[1], parameters_from_runs(argv[1]))
        inl, dnl = linearity(transitions(p, calibrate(p)))
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {inl:.4g}")
    print(f"dnl_lsb = {dnl:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
