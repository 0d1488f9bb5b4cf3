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

The table below is signoff's `spec/table.md` from the CI run (`bash .ci/run`
on a clean clone, empty HOME) of commit bdf3b2e on 2026-12-25, 77 minutes on 8
cores, whose verdict was SIGNOFF OPEN (not signed off). Every analog figure is
from schematic netlists: no block is drawn yet, so none is from an extracted
layout, and the model rows wait for the model. The sequencer rows come from
Icarus and from the stock OpenROAD flow. The missed rows stand in
`signoff/pending` with their best figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual offset after calibration, magnitude, column-referred | at most 1.5 | 0.6 | mV | fast_hot sample 10 | 0 | 0.6 | met on the schematic |
| Calibration settled, clocks after reset | at most 200 | 239 | clocks | typical sample 2 | 167 | 239 | missed on the schematic |
| Offset before calibration, sigma of 20 samples, reported only | no limit | 6.6481 | mV | typical, sigma of 20 samples | 6.6481 | 6.6481 | measured on the schematic (stretch) |
| Offset drift over a 20 us row | at most 0.5 | 0 | mV | fast_hot | 0 | 0 | met on the schematic |
| Clock-to-output delay at 2 mV overdrive, 100 MHz clock | at most 2 | 1.3159 | ns | slow_cold | 0.5259 | 1.3159 | met on the schematic |
| Code error at five input levels | at most 1 | 1 | LSB | typical | 1 | 1 | met on the schematic |
| Code error at three input levels, near each end and mid-span | at most 1 | 4 | LSB | fast_hot | 0.2 | 4 | missed on the schematic |
| Column power while converting | at most 60 | 35.92 | uW | typical | 35.92 | 35.92 | met on the schematic |
| Model against transistors, residual offset after calibration | at most 0.5 |  | mV |  |  |  | not measured |
| Column fixed-pattern offset sigma over 1000 columns, from the model | at most 0.25 |  | LSB |  |  |  | not measured (stretch) |
| Sequencer self-checking bench, failed checks | at most 0 | 0 | checks | typical | 0 | 0 | met |
| Sequencer outputs unknown after reset, Icarus | at most 0 | 0 | outputs | typical | 0 | 0 | met |
| Sequencer routed by the stock OpenROAD flow, violations | at most 0 | 0 | violations | typical | 0 | 0 | met |
| Sequencer worst setup slack, slow and fast corners, 5 % derate | at least 0 | 1.997 | ns | typical | 1.997 | 1.997 | met |
| Sequencer worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.184 | ns | typical | 0.184 | 0.184 | met |
| Mid-span code after a stale crossed decision (D1) | at most 1 | 1 | LSB | typical | 1 | 1 | met on the schematic |
| Codes past full scale and at or above the reset level, after 255 rows (D3, R1) | at most 1 | 0 | LSB | typical | 0 | 0 | met on the schematic |
| Residual offset after a one-clock reset from VC = 0 and GN = 0 (D4) | at most 1.5 | 0.2 | mV | typical | 0.2 | 0.2 | met on the schematic |
| Calibration settled after a one-clock reset from VC = 0 and GN = 0 (D4) | at most 200 | 167 | clocks | typical | 167 | 167 | met on the schematic |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | one hand-written ngspice subcircuit a block; `column.sp` only wires them |
| `layout/` | the KLayout scripts that draw the comparator and the pump switch block from the kit's PCells |
| `rtl/` | the SystemVerilog sequencer |
| `benches/` | the column benches (plain ngspice decks), their shared rig in `benches/lib/`, the bench-side Verilog top with the Gray count, and block-level development decks in `benches/blocks/` |
| `tools/measure.py` | figures from a bench's probe dump |
| `tools/layout_rules.py` | the own measurement of LU.b and the wide-metal spacing on the drawn blocks |
| `tools/layout_png.py` | the layout pictures in `doc/` |
| `tests/` | tests of the tools, the sequencer's Icarus benches, small layouts in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the column, and one for each drawn block), the locked limits and the open items |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13,
Python 3 with pytest, a Python with KLayout's module named by `PYTHON_EXE`,
the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

## Set-up and use

On a fresh machine with the tools above, the main job (calibrate, then convert
five levels at typical, printing the codes, and a calibration with its residual
offset) is:

    make demo

The tests, as CI runs them (build the sequencer model and both layouts from
source, the tool tests, the own layout rules on both layouts, and `signoff
run` on every configuration in `signoff/`, which holds the sequencer's Icarus
benches and flow as well):

    make test
