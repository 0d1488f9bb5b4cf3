# snipslope

snipslope is the column ADC of a CMOS image sensor: an 8-bit single-slope
converter on IHP SG13G2 (sg13_lv devices, 1.08 V to 1.32 V, 0 C to 85 C).
Its double-tail comparator cancels its own offset at power-up and in every
row blanking, through a PMOS compensation pair trimmed by a charge pump from
the comparator's own decisions, so columns match without a factory trim. The
figure we sell is the residual comparator offset after calibration, referred
to the column input. The ramp spans 0.8 V, so one LSB is 3.125 mV.

```
 RAMP ──┤├─┐ CR                      VC (hold, CH to VSS)
            ├── GP ──► comparator ──► DEC ──► column_logic ──► LATCH_EN ──► 8 x count_latch ──► Q[7:0]
 COL  ──┤├─┘ CS   ▲     ▲  ▲  ▲              │   ▲    │                        ▲
                  │ GN ─┘  │  └ CLKC         │   │    └ UP/DN (coarse, fine, trim)  GRAY[7:0] (bench)
 VBIAS ─ SW ──────┘  │     │                 ▼   │          ▼
 VBIAS ─ SW ─ CB ────┘     └── VC ◄──────── pump ◄┘ VBN, VBP ◄── bias (shared)
 sequencer (shared): SAMPLE PRESET CMP_EN PUMP_COARSE PUMP_FINE PUMP_TRIM CONV READY
```

The design is described in `doc/datasheet.md`, the review of its plan in
`doc/design_review.rst`, and the failures met while designing it in
`doc/design_notes.md`.

## Results

The table below is signoff's `spec/table.md` for the column configuration
from the CI run (`bash .ci/run` on a clean clone, empty HOME, the three
configurations at once) of commit 93ea024 on 2026-12-28. That run did not
pass. Its spec check ended in ERROR on four rows that it could not judge:
conversion5 and range at typical stopped with a time step too small at
1.30 us, in the calibration's trim dither, and the three full-scale runs
outlasted their 20-minute time-out. The conversion, range and stale benches
now calibrate at the calibration bench's solver setting (1a9eb50), and the
time-outs are two to three times the longest runs of that CI run (465fde5).
Those benches were rerun with `signoff sim` after the CI run (see the note
below the table), but CI was not run again. The run took 152.9 minutes on 8
cores (133 for the rows, 20 for the planted faults, all three caught), on a
machine that ran the unchanged block benches 1.7 to 1.8 times slower than in
the CI run of 8e56c51 and carried up to eight `signoff sim` runs beside it
in its first 20 minutes (checks of the new clock) and its last 70 (those
reruns). In that commit the clock reaches the column as a
100 ps ramp, the edge a kit buffer gave at slow_cold, instead of through the
kit buffer, whose inner node took a third of a calibration run's CPU time.
The column benches simulate the comparator and the pump switch block from
their extracted layouts (Magic, capacitance only) and every other block from
its schematic, so signoff labels their rows "on the schematic". The model
rows come from the bench model, which runs the Python model and one
transistor calibration at each corner, its trip searched at 0.05 mV a clock.
The full-scale row (1.38 LSB against 1 LSB at fast_hot, rerun below) stands
in `signoff/pending`. The three-level
codes row prints as met at fast_hot only because its top level is full
scale, where the code stops at 255. A level just inside full scale reads
more than 1 LSB low there, so that requirement is missed at fast_hot, for
the same reason as the full-scale row. The clock-to-output delay reads
1.95 ns at slow_cold with its compares at 25 ps time steps. All 60
calibration runs settled in 167 clocks with at most 0.4 mV of residual
offset.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code error at five input levels | at most 1 |  | LSB |  |  |  | not measured |
| Column power while converting | at most 60 |  | uW |  |  |  | not measured |
| Code error at three input levels, near each end and mid-span | at most 1 | 1 | LSB | fast_hot | 0.2 | 1 | met on the schematic |
| Offset drift over a 20 us row | at most 0.5 | 0.15 | mV | fast_hot | 0.15 | 0.15 | met on the schematic |
| Clock-to-output delay at 2 mV overdrive, 100 MHz clock | at most 2 | 1.95 | ns | slow_cold | 0.64974 | 1.95 | met on the schematic |
| Model against transistors, residual offset after calibration | at most 0.5 | 0.20399 | mV | fast_hot | 0.054089 | 0.20399 | met on the schematic |
| Column fixed-pattern offset sigma over 1000 columns, from the model | at most 0.25 | 0.12375 | LSB | fast_hot | 0.0788 | 0.12375 | met on the schematic (stretch) |
| Residual offset after calibration, magnitude, column-referred | at most 1.5 | 0.4 | mV | typical sample 14 | 4.3368e-16 | 0.4 | met on the schematic |
| Calibration settled, clocks after reset | at most 200 | 167 | clocks | typical sample 1 | 167 | 167 | met on the schematic |
| Offset before calibration, sigma of 20 samples, reported only | no limit | 8.2149 | mV | typical, sigma of 20 samples | 8.2149 | 8.2149 | measured on the schematic (stretch) |
| Sequencer self-checking bench, failed checks | at most 0 | 0 | checks | typical | 0 | 0 | met |
| Sequencer outputs unknown after reset, Icarus | at most 0 | 0 | outputs | typical | 0 | 0 | met |
| Sequencer routed by the stock OpenROAD flow, violations | at most 0 | 0 | violations | typical | 0 | 0 | met |
| Sequencer worst setup slack, slow and fast corners, 5 % derate | at least 0 | 2.029 | ns | typical | 2.029 | 2.029 | met |
| Sequencer worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.184 | ns | typical | 0.184 | 0.184 | met |
| Codes past full scale, then above the reset level after that 255 row (D3, R1) | at most 1 |  | LSB |  |  |  | not measured |
| Mid-span code after a stale crossed decision (D1) | at most 1 | 0 | LSB | typical | 0 | 0 | met on the schematic |
| Crossing error of a full-scale row before rounding, magnitude, reltol 1e-5 | at most 1 |  | LSB |  |  |  | not measured |
| Residual offset after a one-clock reset in the middle of the descent (D4) | at most 1.5 | 4.3368e-16 | mV | slow_cold trst_again=6.12e-07 | 4.3368e-16 | 4.3368e-16 | met on the schematic |
| Calibration settled after a one-clock reset in the middle of the descent (D4) | at most 200 | 167 | clocks | slow_cold trst_again=6.12e-07 | 167 | 167 | met on the schematic |
| Residual offset after a one-clock reset from VC = 0 and GN = 0 (D4) | at most 1.5 | 4.3368e-16 | mV | typical | 4.3368e-16 | 4.3368e-16 | met on the schematic |
| Calibration settled after a one-clock reset from VC = 0 and GN = 0 (D4) | at most 200 | 167 | clocks | typical | 167 | 167 | met on the schematic |
| Residual offset with 30 mV of column offset injected either way (D6) | at most 1.5 | 0.8 | mV | slow_cold inject=-0.03 | 0.6 | 0.8 | met on the schematic |
| Calibration settled with 30 mV of column offset injected either way (D6) | at most 200 | 167 | clocks | slow_cold inject=-0.03 | 167 | 167 | met on the schematic |
| Pump fine and trim steps, up against down, VC from VBIAS - 0.1 V to VBIAS + 0.1 V (R5) | at most 1.2 | 1.0685 | ratio | fast_hot | 1.0418 | 1.0685 | met on the schematic |
| Pump currents within 1 % of final after a 1 us supply ramp, 1000 columns of mirror gates (R6) | at most 1500 | 1080 | us | slow_cold | 648.82 | 1080 | met on the schematic |
| Residual offset over 1000 columns, 99.9th percentile of the magnitude, decision noise included, from the model (D7) | at most 1.5 | 1.332 | mV | fast_hot | 0.79417 | 1.332 | met on the schematic |
| Largest time step of the delay record from the clock edge to DEC at the two compares that clock_to_output reads | at most 0.025 | 0.025 | ns | typical | 0.025 | 0.025 | met on the schematic |

The four rows that read "not measured" above were rerun after the CI run.
`signoff sim signoff/snipslope.toml range conversion3 stale --corner
typical,slow_cold,fast_hot -j 7` on 1a9eb50 read range 255 and then 0 at
every corner (error 0 LSB), conversion3 255, 128 and 3 at typical and
slow_cold and 254, 128 and 3 at fast_hot (as in the CI run), and stale 128
at typical; `signoff sim signoff/snipslope.toml conversion5 --corner typical`
on 1a9eb50 read 7, 64, 128, 192 and 249 (error 0.6 LSB, met) and a column
power of 49.9 uW (met), its calibration at reltol 1e-4 and its rows at
reltol 1e-3 and trtol 7. The full-scale bench did not change:
`signoff sim signoff/snipslope.toml fullscale --corner
typical,slow_cold,fast_hot -j 3` on 71f6454 read 0.21, 0.03 and 1.38 LSB,
as in the CI run of 8e56c51, in 830 to 897 s a run.

The drawn blocks, from the same run, on their extracted layouts:

| Configuration | DRC | LVS | Row | typical | slow_cold | fast_hot | Limit | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| comparator (618 um2) | 0 errors | match | clock-to-output at 2 mV | 0.84 ns | 1.74 ns | 0.54 ns | 2 ns | SIGNOFF PASS |
| pump (pump_switches 777 um2, pump_sources 1050 um2, bias 2001 um2) | 0 errors | match | pump step ratio | 1.061 | 1.090 | 1.090 | 1.2 | SIGNOFF PASS |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | one hand-written ngspice subcircuit a block; `column.sp` only wires them |
| `layout/` | the KLayout scripts that draw the comparator, the pump switch block, the pump sources and the bias block from the kit's PCells |
| `rtl/` | the SystemVerilog sequencer |
| `benches/` | the column benches (plain ngspice decks), their shared rig in `benches/lib/`, the bench-side Verilog top with the Gray count, and block-level development decks in `benches/blocks/` |
| `tools/measure.py` | figures from a bench's probe dump |
| `tools/column_model.py`, `tools/model_bench.py` | the column and array model, and the bench that feeds it from block runs (`benches/model/`) and compares it with a transistor calibration |
| `tools/datasheet_plots.py` | the datasheet's curves from a signoff run's outputs (`make plots`) |
| `tools/layout_rules.py` | the own measurement of LU.b and the wide-metal spacing on the drawn blocks |
| `tools/layout_png.py` | the layout pictures in `doc/` |
| `tests/` | tests of the tools, the sequencer's Icarus benches, small layouts in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the column, and one for each drawn block), the locked limits and the open items |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13,
Python 3 with pytest and matplotlib (for the datasheet's plots), a Python with KLayout's module named by `PYTHON_EXE`,
the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

## Set-up and use

On a fresh machine with the tools above, the main job (calibrate, then convert
five levels at typical, printing the codes, and a calibration with its residual
offset) is:

    make demo

It runs two simulations one after the other on one core, about 40 to 80
minutes in all (conversion5 took 2057 s and a calibration about 287 s in the
CI run of 0e1f785, and 3293 s and 413 s in the slower CI run of 8e56c51,
with eight runs at a time; on the machine of the CI run of 93ea024 a
calibration took 486 s median and conversion5, now calibrating at reltol
1e-4, 4334 s in `signoff sim` beside up to 15 other runs on 8 cores).

Longer records run outside CI: `make review` (the returning case at typical
and the first row after a long pause at fast_hot, about 20 minutes each),
`make crossings` (every block's shortest bench at four crossing corners,
`doc/corner_crossings.md`) and `make plots` (the layout pictures and the
datasheet's curves from the last `signoff run`).

The tests, as CI runs them (build the sequencer model and both layouts from
source, the tool tests, the own layout rules on the drawn layouts, and
`signoff run` on every configuration in `signoff/`, all three at once, which
holds the sequencer's Icarus benches and flow as well):

    make test
