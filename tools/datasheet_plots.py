#!/usr/bin/env python3
"""Datasheet plots from a signoff run: python3 tools/datasheet_plots.py SPEC_FOLDER OUT_FOLDER (needs matplotlib)."""

import csv
import math
import re
import sys
from pathlib import Path

import column_model
import measure

CORNER_ORDER = ("typical", "slow_cold", "fast_hot")
CORNER_COLOURS = {"typical": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
OTHER_COLOURS = ("tab:green", "tab:purple", "tab:orange", "tab:brown")
RESIDUAL_LIMIT_MV = column_model.RESIDUAL_LIMIT * 1e3
FULL_SCALE = 255
SIZE = (6.4, 4.0)
DPI = 100

RUN_FOLDER = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


# run folders

def corner_key(corner):
    if corner in CORNER_ORDER:
        return (CORNER_ORDER.index(corner), corner)
    return (len(CORNER_ORDER), corner)


def colours(corners):
    """{corner: colour}, the signed-off corners in fixed colours and any other in the next free one."""
    others = iter(OTHER_COLOURS * len(corners))
    return {corner: CORNER_COLOURS.get(corner) or next(others) for corner in sorted(corners, key=corner_key)}


def run_folders(spec, bench):
    """[(corner, sample or None, folder)] of a bench, in corner order."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder of bench {bench}")
    found = []
    for path in folder.iterdir():
        if path.is_dir():
            match = RUN_FOLDER.match(path.name)
            sample = int(match["sample"]) if match["sample"] else None
            found.append((match["corner"], sample, path))
    if not found:
        raise PlotError(f"{folder}: no runs")
    return sorted(found, key=lambda run: (corner_key(run[0]), run[1] or 0))


def number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_post(path, names):
    """{name: value} of a post.log's "name = value" lines, which must hold every name asked for."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            value = number(match[2])
            if value is None:
                raise PlotError(f"{path}: not a number: {line.strip()!r}")
            figures[match[1]] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return figures


EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.M)


def netlist_kind(spec):
    """Words for the plot titles: transistors, and the cells that the calibration runs took from extracted layouts.

    values.csv calls a mixed netlist "schematic", so the cells are read from a calibration run's cells.spice."""
    runs = run_folders(spec, "calibration")
    path = runs[0][2] / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    extracted = sorted(set(EXTRACTED.findall(path.read_text(errors="replace"))))
    if not extracted:
        return "transistors, schematic"
    return f"transistors, {' and '.join(extracted)} extracted"


# plot inputs

def conversion_codes(spec):
    """[(bench, corner, levels in V, codes)] and the LSB of the conversion benches."""
    series, lsbs = [], set()
    for bench in ("conversion5", "conversion3"):
        for corner, _, folder in run_folders(spec, bench):
            try:
                params = measure.read_params(folder / "run.sp")
                rows = int(measure.need(params, "rows"))
                levels = [measure.need(params, f"level{index}") for index in range(1, rows + 1)]
                lsbs.add(measure.need(params, "lsb"))
            except (measure.MeasureError, OSError) as error:
                raise PlotError(f"{folder / 'run.sp'}: {error}") from None
            names = [f"code{index}" for index in range(1, rows + 1)]
            figures = read_post(folder / "post.log", names)
            series.append((bench, corner, levels, [figures[name] for name in names]))
    if len(lsbs) != 1:
        raise PlotError(f"the conversion benches disagree on the LSB: {sorted(lsbs)}")
    return series, lsbs.pop()


def model_transfer(spec):
    """([(signal, code)], None) of the model's nominal column at typical, or (None, the reason it is absent)."""
    folder = Path(spec) / "model" / "typical"
    if not folder.is_dir():
        return None, f"{folder}: missing"
    try:
        parameters = column_model.read_array_runs(folder, column_model.parameters_from_runs(folder))
        codes = column_model.transfer(parameters, column_model.calibrate(parameters))
    except (column_model.ModelError, OSError) as error:
        return None, str(error)
    return codes, None


STOPPED = "Timestep too small"


def residual_offsets(spec):
    """{corner: [(sample, residual in mV, or None for a run whose simulator stopped)]} of the mismatch samples.

    A run with no post.log counts as stopped only when its run.log records the simulator's stop."""
    found = {}
    for corner, sample, folder in run_folders(spec, "calibration"):
        if sample is None:
            raise PlotError(f"{folder}: not a mismatch sample")
        log = folder / "run.log"
        if not (folder / "post.log").is_file() and log.is_file() and STOPPED in log.read_text(errors="replace"):
            value = None
        else:
            value = read_post(folder / "post.log", ["residual_signed_mv"])["residual_signed_mv"]
        found.setdefault(corner, []).append((sample, value))
    return found


def vc_trace(spec):
    """(times, VC) of the model bench's transistor calibration at typical, and READY's first rise."""
    folder = Path(spec) / "model" / "typical" / "calibration"
    path = folder / "vc_trace.txt"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    times, values = [], []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        pair = [number(word) for word in words]
        if len(pair) != 2 or None in pair:
            raise PlotError(f"{path}: line {index} is not a time and a voltage: {line.strip()!r}")
        times.append(pair[0])
        values.append(pair[1])
    if len(times) < 2:
        raise PlotError(f"{path}: fewer than two points")
    try:
        waves = measure.read_vcd(folder / "probes.vcd")
    except (measure.MeasureError, OSError) as error:
        raise PlotError(f"{folder / 'probes.vcd'}: {error}") from None
    if "ready" not in waves:
        raise PlotError(f"{folder / 'probes.vcd'}: no ready signal")
    ready = measure.first_edge(waves["ready"])
    if ready is None:
        raise PlotError(f"{folder / 'probes.vcd'}: READY never rises")
    return times, values, ready


def model_offsets(spec):
    """{corner: (before, after)} in mV, the model array's offsets from each corner's column_offsets.csv."""
    found = {}
    for corner, _, folder in run_folders(spec, "model"):
        path = folder / "column_offsets.csv"
        if not path.is_file():
            raise PlotError(f"{path}: missing")
        with open(path, newline="") as table:
            reader = csv.DictReader(table)
            if reader.fieldnames != ["column", "before_mv", "after_mv"]:
                raise PlotError(f"{path}: header is not column,before_mv,after_mv")
            before, after = [], []
            for row in reader:
                first, last = number(row["before_mv"] or ""), number(row["after_mv"] or "")
                if first is None or last is None:
                    raise PlotError(f"{path}: unreadable row {reader.line_num}")
                before.append(first)
                after.append(last)
        if len(before) != column_model.ARRAY_COLUMNS:
            raise PlotError(f"{path}: {len(before)} columns, not {column_model.ARRAY_COLUMNS}")
        found[corner] = (before, after)
    return found


# drawing

def figure(pyplot, rows=1):
    return pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, layout="constrained", squeeze=False)


def save(fig, path):
    fig.savefig(path, dpi=DPI, metadata={"Software": None, "Description": "Written by tools/datasheet_plots.py"})


def ideal_code(signal, lsb):
    return min(max(signal / lsb, 0.0), float(FULL_SCALE))


def plot_codes(pyplot, path, series, lsb, transfer, absent, netlist):
    fig, axes = pyplot.subplots(2, 1, figsize=SIZE, dpi=DPI, layout="constrained", sharex=True,
                                gridspec_kw={"height_ratios": [3, 1]})
    codes_axis, error_axis = axes
    span = FULL_SCALE * lsb
    if transfer:
        signals = [signal for signal, _ in transfer]
        codes_axis.plot(signals, [code for _, code in transfer], color="tab:orange", linewidth=1.5,
                        label="model, typical")
        error_axis.plot(signals, [code - ideal_code(signal, lsb) for signal, code in transfer], color="tab:orange",
                        linewidth=0.4, alpha=0.4)
    codes_axis.plot([0.0, span, 1.1 * span], [0, FULL_SCALE, FULL_SCALE], color="0.4", linestyle="--", linewidth=0.8,
                    label="ideal")
    palette = colours({corner for _, corner, _, _ in series})
    worst = 0.0
    for bench, corner, levels, codes in series:
        style = {"marker": "o" if bench == "conversion5" else "s", "markersize": 6 if bench == "conversion5" else 4,
                 "fillstyle": "none", "linestyle": "none", "color": palette[corner]}
        codes_axis.plot(levels, codes, label=f"{bench}, {corner}", **style)
        errors = [code - ideal_code(level, lsb) for level, code in zip(levels, codes)]
        error_axis.plot(levels, errors, **style)
        worst = max([worst] + [abs(error) for error in errors])
    if absent:
        codes_axis.text(0.98, 0.05, "model transfer absent", transform=codes_axis.transAxes, ha="right", fontsize=8)
    for limit in (-1.0, 1.0):
        error_axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    codes_axis.set_ylabel("Code")
    codes_axis.set_ylim(-5, FULL_SCALE + 10)
    source = f"{netlist}, and model" if transfer else netlist
    codes_axis.set_title(f"Codes against input level\n({source})", fontsize=9)
    codes_axis.legend(fontsize=7, loc="upper left")
    error_axis.set_xlabel("Input level below reset (V)")
    error_axis.set_ylabel("Error (LSB)")
    error_axis.set_xlim(0, 1.1 * span)
    error_axis.set_ylim(-max(2.0, worst + 0.5), max(2.0, worst + 0.5))
    for axis in axes:
        axis.grid(alpha=0.3)
    save(fig, path)
    pyplot.close(fig)


def plot_residuals(pyplot, path, residuals, netlist):
    fig, axes = figure(pyplot)
    axis = axes[0][0]
    corners = sorted(residuals, key=corner_key)
    palette = colours(corners)
    width = 0.5 / max(len(corners), 1)
    for index, corner in enumerate(corners):
        shift = (index - (len(corners) - 1) / 2) * width
        samples = [(sample, value) for sample, value in residuals[corner] if value is not None]
        stopped = [sample for sample, value in residuals[corner] if value is None]
        label = f"{corner}, {len(samples)} samples"
        if stopped:
            label += ", stopped: " + ", ".join(str(sample) for sample in stopped)
        axis.plot([sample + shift for sample, _ in samples], [value for _, value in samples], "o", markersize=4,
                  color=palette[corner], label=label)
    for limit in (-RESIDUAL_LIMIT_MV, RESIDUAL_LIMIT_MV):
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axis.axhline(0.0, color="0.6", linewidth=0.8)
    axis.set_xlabel("Mismatch sample")
    axis.set_ylabel("Residual offset, column-referred (mV)")
    reach = max([2.0 * RESIDUAL_LIMIT_MV] + [1.1 * abs(value) for samples in residuals.values() for _, value in samples
                                             if value is not None])
    axis.set_ylim(-reach, reach)
    axis.xaxis.get_major_locator().set_params(integer=True)
    axis.set_title(f"Residual offset after calibration\n({netlist})", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(fig, path)
    pyplot.close(fig)


def plot_vc(pyplot, path, times, values, ready, netlist):
    fig, axes = figure(pyplot)
    axis = axes[0][0]
    axis.plot([time * 1e6 for time in times], values, color="tab:blue", linewidth=0.8)
    axis.axvline(ready * 1e6, color="tab:green", linestyle="--", linewidth=1)
    axis.annotate(f"READY, {ready * 1e6:.3g} us", (ready * 1e6, 0.95), xycoords=("data", "axes fraction"),
                  xytext=(4, 0), textcoords="offset points", fontsize=8, color="tab:green", va="top")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("VC (V)")
    axis.set_xlim(0, times[-1] * 1e6)
    axis.set_title(f"VC through one calibration, typical\n({netlist})", fontsize=9)
    axis.grid(alpha=0.3)
    save(fig, path)
    pyplot.close(fig)


def bins(values, count):
    low, high = min(values), max(values)
    if high - low < 1e-9:
        low, high = low - 0.5, high + 0.5
    return [low + (high - low) * index / count for index in range(count + 1)]


def plot_histograms(pyplot, path, offsets):
    fig, axes = figure(pyplot, rows=2)
    before_axis, after_axis = axes[0][0], axes[1][0]
    corners = sorted(offsets, key=corner_key)
    palette = colours(corners)
    before_bins = bins([value for corner in corners for value in offsets[corner][0]], 40)
    after_values = [value for corner in corners for value in offsets[corner][1]]
    reach = max(RESIDUAL_LIMIT_MV * 1.2, max(abs(value) for value in after_values))
    after_bins = bins([-reach, reach], 40)
    for corner in corners:
        before, after = offsets[corner]
        before_axis.hist(before, bins=before_bins, histtype="step", color=palette[corner], label=corner)
        after_axis.hist(after, bins=after_bins, histtype="step", color=palette[corner], label=corner)
    for limit in (-RESIDUAL_LIMIT_MV, RESIDUAL_LIMIT_MV):
        after_axis.axvline(limit, color="tab:red", linestyle="--", linewidth=1)
    before_axis.set_title(f"Model, {column_model.ARRAY_COLUMNS} columns, before calibration", fontsize=9)
    after_axis.set_title("After calibration, decision noise included", fontsize=9)
    after_axis.set_xlabel("Offset, column-referred (mV)")
    for axis in (before_axis, after_axis):
        axis.set_ylabel("Columns")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    save(fig, path)
    pyplot.close(fig)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: datasheet_plots.py SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    spec, out = Path(argv[0]), Path(argv[1])

    # inputs, all read before anything is drawn
    problems, inputs = [], {}
    readers = {"netlist": netlist_kind, "codes": conversion_codes, "residuals": residual_offsets,
               "vc": vc_trace, "offsets": model_offsets}
    for name, reader in readers.items():
        try:
            inputs[name] = reader(spec)
        except PlotError as error:
            problems.append(str(error))
    if problems:
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        return 1
    transfer, absent = model_transfer(spec)
    if absent:
        print(f"note: model transfer absent from codes.png: {absent}", file=sys.stderr)

    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("error: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    # plots
    out.mkdir(parents=True, exist_ok=True)
    netlist = inputs["netlist"]
    series, lsb = inputs["codes"]
    plot_codes(pyplot, out / "codes.png", series, lsb, transfer, absent, netlist)
    plot_residuals(pyplot, out / "residual_offset.png", inputs["residuals"], netlist)
    plot_vc(pyplot, out / "vc_calibration.png", *inputs["vc"], netlist)
    plot_histograms(pyplot, out / "model_histogram.png", inputs["offsets"])
    for name in ("codes", "residual_offset", "vc_calibration", "model_histogram"):
        path = out / f"{name}.png"
        print(f"{path}: {math.ceil(path.stat().st_size / 1024)} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
