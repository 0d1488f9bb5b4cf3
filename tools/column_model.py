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
ROW_CLOCKS = 324
IDLE_REFRESH_CLOCKS = 2000
ROW_TIME = 20e-6

# calibration bench timing (benches/calibration.sp): reset release and row start
BENCH_RESET = 52e-9
BENCH_ROW_START = 2055e-9

ARRAY_COLUMNS = 1000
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
    history: float                 # trip on every clock less trip after one compare, gate-referred
    offset_sigma: float            # random gate-referred offset, one sigma
    steps: dict                    # {(leg, direction): [(VC, signed VC change of a one-clock window)]}
    droop: list                    # [(VC, dVC/dt in V/s with the pump idle)]
    noise_sigma: float             # decision noise at the gate, one sigma (.noise estimate)
    vc_reset: float = VBIAS        # VC after PRESET
    vref: float = VBIAS            # compensation reference, sampled from VBIAS
    notes: list = field(default_factory=list)


LEGS = ("coarse", "fine", "trim")
VC_LEVELS = 5
TRIP_VCS = (250, 350, 400, 450, 500, 550, 650)


def parameters_from_runs(folder, seeds=MISMATCH_SEEDS):
    """Parameters from the block-run logs of one corner in `folder`."""
    folder = Path(folder)
    ratio = read_figures(folder / "sampler_ratio.log", ["divider_ratio"])["divider_ratio"]
    if not 0.1 < ratio < 1.0:
        raise ModelError(f"divider ratio {ratio} is outside 0.1 to 1")

    trip_names = [f"trip_one_vc{vc}_mv" for vc in TRIP_VCS] + ["trip_every_vc450_mv"]
    trips = read_figures(folder / "comparator_trip.log", trip_names)
    table = [(vc / 1000, trips[f"trip_one_vc{vc}_mv"] * 1e-3) for vc in TRIP_VCS]
    history = ratio * (trips["trip_every_vc450_mv"] - trips["trip_one_vc450_mv"]) * 1e-3

    samples = [read_figures(folder / f"comparator_seed{seed}.log", ["trip_one_vc450_mv"])["trip_one_vc450_mv"] * 1e-3
               for seed in seeds]
    if len(samples) < 3:
        raise ModelError("the offset sigma needs three mismatch samples or more")
    sigma = ratio * statistics.stdev(samples)

    pump_names = [f"pump{level}_{name}" for level in range(1, VC_LEVELS + 1)
                  for name in ["vc_mv", "droop_mv_per_us"] + [f"{leg}_{way}_mv" for leg in LEGS for way in ("up", "down")]]
    pump = read_figures(folder / "pump_steps.log", pump_names)
    levels = [pump[f"pump{level}_vc_mv"] * 1e-3 for level in range(1, VC_LEVELS + 1)]
    steps = {(leg, way): [(vc, pump[f"pump{level}_{leg}_{way}_mv"] * 1e-3) for level, vc in enumerate(levels, 1)]
             for leg in LEGS for way in ("up", "down")}
    droop = [(vc, pump[f"pump{level}_droop_mv_per_us"] * 1e3) for level, vc in enumerate(levels, 1)]
    middle = min(levels, key=lambda vc: abs(vc - VBIAS))

    noise = read_figures(folder / "comparator_noise.log", ["noise_gate_uv", "integration_ns"])["noise_gate_uv"] * 1e-6
    return Parameters(divider=ratio, trip_table=table, history=history, offset_sigma=sigma, steps=steps, droop=droop,
                      noise_sigma=noise, vc_reset=middle,
                      notes=["decision noise is a .noise estimate, as ngspice has no periodic noise analysis",
                             "the array's kick on the shared VBIAS and ramp lines is not modelled"])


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

def pump_step(p, leg, up, clocks, vc):
    """Signed change of VC from a window of `clocks` clocks, scaled from the one-clock step at this VC."""
    return clocks * interpolate(vc, p.steps[(leg, "up" if up else "down")])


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


def run_cycle(p, vc, offset, leg, clocks, noise):
    """One cycle: sample, one compare (DEC high when the trip lies below zero input), then the pump.

    DEC high fires the down leg (cells/column_logic.sp)."""
    crossed = 0.0 > trip_gate(p, vc, offset) + noise
    vc += droop(p, vc, (CYCLE_SAMPLE_CLOCKS + COMPARE_CLOCKS) * PERIOD)
    vc += pump_step(p, leg, not crossed, clocks, vc)
    vc += droop(p, vc, clocks * PERIOD)
    return vc, crossed


@dataclass
class Column:
    vc: float
    residual: float                # conversion trip after the first row refresh, column-referred
    decisions: list
    trace: list                    # column-referred trip after each cycle
    ripple: float


def calibrate(p, offset=0.0, noise=None):
    """Calibration and the first row refresh of one column, as in the calibration bench.

    `noise` is a random.Random for decision noise, or None for a noise-free column."""
    vc = p.vc_reset
    decisions, trace = [], []

    def sample():
        return noise.gauss(0.0, p.noise_sigma) if noise else 0.0

    clocks = RESET_CLOCKS
    for leg, width in calibration_cycles():
        vc, crossed = run_cycle(p, vc, offset, leg, width, sample())
        decisions.append(crossed)
        trace.append(trip_gate(p, vc, offset) / p.divider)
        clocks += CYCLE_SAMPLE_CLOCKS + COMPARE_CLOCKS + width
    dither = trace[-TRIM_DITHER_CYCLES // 2:]
    ripple = max(dither) - min(dither)

    # wait for the row, then its sample window and refresh cycles
    idle = BENCH_ROW_START - BENCH_RESET - clocks * PERIOD + ROW_SAMPLE_CLOCKS * PERIOD
    vc += droop(p, vc, max(idle, 0.0))
    for _ in range(REFRESH_CYCLES):
        vc, crossed = run_cycle(p, vc, offset, "trim", 1, sample())
        decisions.append(crossed)
        trace.append(trip_gate(p, vc, offset) / p.divider)

    residual = trip_gate(p, vc, offset, p.history) / p.divider
    return Column(vc=vc, residual=residual, decisions=decisions, trace=trace, ripple=ripple)


def converged(column, limit=RESIDUAL_LIMIT):
    return abs(column.residual) <= limit


# residual and droop

def droop_column(p, vc, seconds):
    """Column-referred trip change from the hold's leakage over `seconds`."""
    return kc(p, vc) * droop(p, vc, seconds) / p.divider


# array

def array(p, columns=ARRAY_COLUMNS, seed=ARRAY_SEED, with_noise=True):
    """Residual offsets, column-referred, of an array whose columns share no state."""
    offsets = column_offsets(p, columns, seed)
    noise = random.Random(NOISE_SEED) if with_noise else None
    return [calibrate(p, offset, noise).residual for offset in offsets]


def percentile(values, share):
    ordered = sorted(values)
    position = share * (len(ordered) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (ordered[high] - ordered[low]) * (position - low)


# transfer

def transfer(p, column, levels=1024, ramp_start=0.1, span=0.8):
    """Codes of a column against the signal, for `levels` signals across the span.

    The ramp rises one LSB a clock from half an LSB below the first decision, and the
    trip moves with the hold's droop over the conversion."""
    codes = []
    for index in range(levels):
        signal = span * (index + 0.5) / levels
        code = 255
        for clock in range(256):
            rise = (clock + 0.5) * LSB
            trip = column.residual + droop_column(p, column.vc, (clock + 1) * PERIOD)
            if rise - signal > trip:
                code = clock
                break
        codes.append((signal, code))
    return codes


def linearity(codes):
    """(INL, DNL) in LSB from the code transitions, endpoint fit."""
    transitions = {}
    for (_, previous), (signal, code) in zip(codes, codes[1:]):
        if code != previous:
            transitions.setdefault(code, signal)
    found = sorted(transitions.items())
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
    return {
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "transfer":
        print("usage: column_model.py transfer RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        p = parameters_from_runs(argv[1])
        inl, dnl = linearity(transfer(p, calibrate(p)))
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {inl:.4g}")
    print(f"dnl_lsb = {dnl:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
