#!/usr/bin/env python3
"""Bench model: block runs at signoff's corner, the column model, and one transistor calibration to compare."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import column_model  # noqa: E402
import measure  # noqa: E402

BLOCK_DECKS = ("sampler_ratio", "comparator_trip", "comparator_noise", "pump_steps", "array_kick", "bias_settling",
               "gate_leakage")
ARRAY_DECKS = ("array_kick", "bias_settling", "gate_leakage")
TIMEOUT = 900
# block runs at once, beside the transistor calibration; each is one single-threaded ngspice
BLOCK_WORKERS = 3
OFFSETS_FILE = "column_offsets.csv"

# The transistor calibration's trip search rises 0.05 mV a clock, a quarter of the calibration bench's step,
# so that the model is compared with a residual read to 0.05 mV. Its record runs 160 clocks into CONV
# (-2.4 to +5.6 mV), and it stops at the crossing as the bench does.
FINE_SEARCH = [(".param trip_slope=0.2m trip_level=2.4m", ".param trip_slope=0.05m trip_level=2.4m"),
               (".tran 0.5n {trow+140*period}", ".tran 0.5n {trow+220*period}")]

# VC of the transistor calibration on the deck's 0.5 ns print step, about 250 kB. linearize fills its
# grid out to the analysis' stop time, past where the stop condition ended the run, so the record is
# cut at the run's last point, and setscale pairs the cut vector with the cut time vector.
VC_RECORD = """
let stop_time = time[length(time) - 1]
set stop_time = "$&stop_time"
linearize v(vc_a)
let points = floor($stop_time / (time[1] - time[0]) + 1e-6)
set points = "$&points"
let vc_trace = v(vc_a)[0,$points]
let time_trace = time[0,$points]
setscale time_trace
wrdata vc_trace.txt vc_trace
"""

class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BenchError("SPICE_USERINIT_DIR not set, so ngspice would load no device models")
    return [Path(os.environ[name]).resolve() for name in names]


# decks

def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed, as signoff writes for a sample."""
    text, count = re.subn(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\w+?)(_mismatch)?$", r"\1_mismatch",
                          header, flags=re.M)
    text, seeds = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if count < 4 or seeds != 1:
        raise BenchError("the header has no model sections or seed option to turn into a mismatch sample")
    return text


def write_deck(template, target, header, netlist, replacements=()):
    """A template with the corner's models and cells included after its title line."""
    lines = Path(template).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{template}: no title line")
    body = "\n".join(lines[1:])
    for old, new in replacements:
        if old not in body:
            raise BenchError(f"{template}: no {old!r} to replace")
        body = body.replace(old, new)
    Path(target).write_text(f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n")


def calibration_deck(target, header, netlist):
    """benches/calibration.sp with the corner's models and cells and the sequencer's cosimulation binary."""
    folder = Path(target).parent
    cosim = ROOT / "build" / "column_bench"
    if not cosim.is_file():
        raise BenchError(f"{cosim} is missing (make cosim)")
    link = folder / "cosim"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(cosim)
    rig = (ROOT / "benches" / "lib" / "rig.inc").read_text()
    if "$ROOT/build/column_bench" not in rig:
        raise BenchError("benches/lib/rig.inc: no '$ROOT/build/column_bench'")
    (folder / "rig.inc").write_text(rig.replace("$ROOT/build/column_bench", "./cosim"))
    text = (ROOT / "benches" / "calibration.sp").read_text()
    swaps = [(".include ../cells/column.sp", f".include \"{ROOT / 'cells' / 'column.sp'}\""),
             (".include lib/rig.inc", ".include rig.inc")] + FINE_SEARCH
    for name in ("lines", "rows"):
        swaps.append((f".include lib/{name}.inc", f".include \"{ROOT / 'benches' / 'lib' / (name + '.inc')}\""))
    for old, new in swaps:
        if old not in text:
            raise BenchError(f"benches/calibration.sp: no {old!r}")
        text = text.replace(old, new)
    if text.count("\n.endc") != 1:
        raise BenchError("benches/calibration.sp: no single .endc to put the VC record before")
    text = text.replace("\n.endc", VC_RECORD + ".endc")
    title, _, body = text.partition("\n")
    Path(target).write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}")


def start_ngspice(deck, log):
    """ngspice -b on one deck in its folder, started in the background."""
    with open(log, "w") as output:
        return subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=Path(deck).parent, stdout=output,
                                stderr=subprocess.STDOUT)


def finish_ngspice(process, deck, log, names=()):
    """Waits for a run, which must exit with status 0 and print every figure in `names`; returns its CPU seconds.

    os.wait4 reaps the process, so its own CPU time is known while other runs go on beside it."""
    deadline = time.monotonic() + TIMEOUT
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            break
        if time.monotonic() > deadline:
            process.kill()
            process.wait()
            raise BenchError(f"{deck}: no result within {TIMEOUT} s")
        time.sleep(0.2)
    if process.returncode != 0:
        raise BenchError(f"{deck}: ngspice exit status {process.returncode} (see {log})")
    if names:
        try:
            column_model.read_figures(log, names)
        except column_model.ModelError as error:
            raise BenchError(f"{deck}: {error}") from None
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, log, names=()):
    return finish_ngspice(start_ngspice(deck, log), deck, log, names)


def run_all(runs, workers=BLOCK_WORKERS):
    """{deck: CPU seconds} of (deck, log, names) runs, `workers` at a time. The first failure is raised once
    every started run has ended."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(deck, pool.submit(run_ngspice, deck, log, names)) for deck, log, names in runs]
        try:
            return {deck: future.result() for deck, future in futures}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def line_shares():
    """The kick deck's line resistances, one column's share of each array driver."""
    ramp = column_model.share_resistance(column_model.RAMP_DRIVER)
    vbias = column_model.share_resistance(column_model.VBIAS_DRIVER)
    return [(".param ramp_r=1k vbias_r=20k", f".param ramp_r={ramp:g} vbias_r={vbias:g}")]


def write_offsets(parameters, path):
    """The model array's column-referred trip before calibration, with VC at its reset value, and after it."""
    offsets = column_model.column_offsets(parameters, column_model.ARRAY_COLUMNS)
    before = [column_model.trip_gate(parameters, parameters.vc_reset, offset, parameters.history) / parameters.divider
              for offset in offsets]
    after = column_model.array(parameters)
    lines = ["column,before_mv,after_mv"]
    lines += [f"{index},{first * 1e3:.6g},{last * 1e3:.6g}" for index, (first, last) in enumerate(zip(before, after), 1)]
    Path(path).write_text("\n".join(lines) + "\n")


# transistor calibration

def measure_calibration(folder):
    try:
        found, reasons = measure.bench_figures("calibration", folder)
    except (measure.MeasureError, OSError, KeyError) as error:
        raise BenchError(f"calibration: {error}") from None
    if "residual_signed_mv" not in found:
        raise BenchError(f"calibration not measured: {'; '.join(reasons) or 'no residual'}")
    for reason in reasons:
        print(f"not measured: {reason}", file=sys.stderr)
    return found


def main():
    calibration_run = None
    try:
        folder, header, netlist = environment()
        header_text = header.read_text()

        # transistor calibration, in the background
        # It takes about as long as all the block runs, so the two run side by side.
        calibration = folder / "calibration"
        calibration.mkdir(exist_ok=True)
        calibration_deck(calibration / "run.sp", header, netlist)
        calibration_run = start_ngspice(calibration / "run.sp", calibration / "run.log")

        # block runs
        runs = []
        for name in BLOCK_DECKS:
            deck = folder / f"{name}.sp"
            write_deck(ROOT / "benches" / "model" / f"{name}.sp", deck, header, netlist,
                       line_shares() if name == "array_kick" else ())
            runs.append((deck, folder / f"{name}.log", column_model.BLOCK_FIGURES[name]))
        for seed in column_model.MISMATCH_SEEDS:
            sample_header = folder / f"header_seed{seed}.spice"
            sample_header.write_text(mismatch_header(header_text, seed))
            deck = folder / f"comparator_seed{seed}.sp"
            write_deck(ROOT / "benches" / "model" / "comparator_trip.sp", deck, sample_header, netlist,
                       [(".param sweep=1", ".param sweep=0")])
            runs.append((deck, folder / f"comparator_seed{seed}.log", column_model.SEED_NAMES))
        deck_cpu = run_all(runs)

        calibration_cpu = finish_ngspice(calibration_run, calibration / "run.sp", calibration / "run.log")
        transistor = measure_calibration(calibration)

        # model
        parameters = column_model.parameters_from_runs(folder)
        column_model.read_array_runs(folder, parameters)
        found = column_model.figures(parameters)
        write_offsets(parameters, folder / OFFSETS_FILE)
    except (BenchError, column_model.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        if calibration_run is not None and calibration_run.poll() is None:
            calibration_run.kill()
            calibration_run.wait()

    found["transistor_residual_mv"] = transistor["residual_signed_mv"]
    if "settle_clocks" in transistor:
        found["transistor_settle_clocks"] = transistor["settle_clocks"]
    found["model_error_mv"] = abs(found["model_residual_mv"] - transistor["residual_signed_mv"])
    found["cpu_blocks_s"] = sum(deck_cpu.values())
    for name in ARRAY_DECKS:
        found[f"cpu_{name}_s"] = deck_cpu[folder / f"{name}.sp"]
    found["cpu_calibration_s"] = calibration_cpu
    for note in parameters.notes:
        print(f"note: {note}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
