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

RESULTS_TABLE

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | one hand-written ngspice subcircuit a block; `column.sp` only wires them |
| `rtl/` | the SystemVerilog sequencer |
| `benches/` | the column benches (plain ngspice decks), their shared rig in `benches/lib/`, the bench-side Verilog top with the Gray count, and block-level development decks in `benches/blocks/` |
| `tools/measure.py` | figures from a bench's probe dump, with its tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13,
Python 3 with pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the
sign-off command. `signoff run` ends with one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

## Set-up and use

On a fresh machine with the tools above, the main job (calibrate, then convert
five levels at typical, printing the codes, and a calibration with its residual
offset) is:

    make demo

The tests, as CI runs them (build from source, the measurement tests, the
sequencer's Icarus benches and `signoff run` on every configuration in
`signoff/`):

    make test
