# snipslope datasheet

snipslope is one column of an 8-bit single-slope ADC for a CMOS image sensor,
on IHP SG13G2 with sg13_lv devices, for a 1.08 V to 1.32 V supply and 0 C to
85 C. Each column holds an AC-coupled input network, a double-tail comparator
with a PMOS compensation pair, a charge pump that trims that pair from the
comparator's own decisions, a little static logic and eight count latches. One
bias block and one sequencer serve the whole array. The column calibrates its
comparator at power-up and refreshes the calibration in every row blanking, so
columns match without a factory trim.

## Operation

The ramp and the column line reach the gate node GP through equal 150 fF
cap_cmim capacitors. The other gate, GN, holds the bias on its own 300 fF
capacitor. While SAMPLE is high, both NMOS switches connect GP and GN to VBIAS
(0.45 V). When they open, GP follows a(dRAMP + dCOL), with a near 0.45. The
pixel signal falls by S from its reset level and the ramp rises, so the
comparator flips where the ramp has risen by S, always at GP = VBIAS. Every
offset and drift below is referred to the column input, which is the gate
figure divided by a.

During calibration both gates see the bias. A cycle samples for two clocks,
compares once and then lets the pump move the compensation gate VC up or down
by the decision. The descent runs 128, 64, 32, 16, 16, 8, 8, 4, 2 and 1 fine
steps, one decision each, then 4 fine and 16 trim (quarter-step) dither cycles.
READY rises 167 clocks after reset release. Each row then runs a sample
window of 28 clocks, in which SAMPLE pulses in the refresh cycles' rhythm
(two clocks high, two low), runs four trim refresh cycles, settles for 16
clocks with the comparator enabled on the last two, and converts for 264
clocks. The pulses keep the shared VBIAS line in the same state at every
refresh sample as in the calibration's dither. The column latches the bench's Gray count when the comparator
first flips. A row is 324 clocks at 100 MHz, and a row_start on the last CONV
clock starts the next row at once, so rows run back to back at that pitch.

## Conditions the array must keep

| Condition | Value |
| --- | --- |
| Supply up to release of rst_n | at least 1.5 ms, for the bias lines to charge 1000 columns of mirror gates |
| VBIAS, VCAS and VIDLE drivers | 0.45 V each, 20 ohm or less for 1000 columns (every column bench uses one column's share, 20 kohm, with 0.6 pF of decoupling in the column) |
| Ramp driver | 1 ohm or less for 1000 columns (1 kohm and 1 pF a column on the benches) |
| Ramp and column during a refresh | still, as during the row's sample window |

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| ramp | in | shared ramp, 0.10 V rising 0.8 V in 256 clocks |
| col | in | pixel column line, reset level 0.90 V, signal down to 0.10 V |
| vbias | in | 0.45 V, sampled onto GP, GN and the compensation reference while SAMPLE is high |
| vcas | in | 0.45 V, on level of the pump's cascode gates |
| vidle | in | 0.45 V, takes the pump's idle current |
| vbn, vbp | in | pump bias lines from the shared bias block |
| clk | in | 100 MHz clock |
| sample, preset, cmp_en, pump_coarse, pump_fine, pump_trim, conv | in | sequencer controls |
| g7 to g0 | in | Gray count |
| q7 to q0 | out | latched Gray code |
| dec, crossed, vc | out | comparator decision, crossing flag and compensation gate, for test |
| vdd, vss | supply | 1.08 V to 1.32 V |

## Sequencer

| Port | Direction | Meaning |
| --- | --- | --- |
| clk | in | 100 MHz |
| rst_n | in | asynchronous reset, active low |
| row_start | in | one-clock pulse that starts a row, ignored until ready and during a row |
| trim_hold | in | test input, low in use: cycles run but the pump never fires |
| preset | out | VC to VBIAS, through reset and 16 clocks after it |
| sample | out | both sampling switches closed |
| cmp_en | out | comparator clock enable |
| pump_coarse, pump_fine, pump_trim | out | pump windows |
| conv | out | ramp and count run, latches open |
| ready | out | power-up calibration done |

Every output changes on the falling clock edge, so the comparator, which
decides on the rising edge, sees stable controls. After READY, an idle
refresh (a 28-clock window and four trim cycles, as in a row) runs whenever
2000 clocks pass without a refresh, so VC does not drift away during long
pauses between rows. In the row and idle windows, SAMPLE pulses two clocks
high and two low, in the rhythm of the refresh cycles.

## Blocks

| Block | File | Contents |
| --- | --- | --- |
| sampler | `cells/sampler.sp` | CR and CS of 150 fF and CB of 300 fF (cap_cmim), two 0.7 um / 0.3 um NMOS switches to VBIAS |
| comparator | `cells/comparator.sp` | PMOS-input double-tail latch (input pair 5 um / 0.3 um), PMOS compensation pair (3 um / 0.5 um) sharing the clocked tail, the compensation reference held on 300 fF, tail reset, gate charge balance (4.5 um / 0.3 um copies), latch sources precharged while the clock is low, SR latch and output driver |
| pump_sources | `cells/pump_sources.sp` | the long mirror devices of the trim (IP/4), fine (IP) and coarse (8 IP) legs from VBN and VBP |
| pump_switches | `cells/pump_switches.sp` | two equal cascodes a leg, to VC and to VIDLE, with gate drivers from VCAS, preset switch, 1 pF hold capacitor |
| column_logic | `cells/column_logic.sp` | clock gating, DEC clear, pump gating, CROSSED with its arming latch, latch enable |
| count_latch | `cells/count_latch.sp` | one static D latch, placed eight times |
| bias | `cells/bias.sp` | rppd reference (about 65 kohm) into an NMOS diode, divided to IP and mirrored to VBN and VBP, shared by the array |

Four blocks are drawn by KLayout scripts in `layout/` from the kit's PCells,
with their own wiring: the comparator with its compensation pair and
reference hold (618 um2), the pump switches with the hold capacitor
(777 um2), the pump sources (1050 um2) and the bias block (2001 um2). Each
passes the kit's DRC and matches its schematic in LVS. The column benches
simulate the comparator and the pump switches from their extracted layouts
and the pump sources and bias from their schematics; the pump's
configuration (`signoff/pump.toml`) simulates all three pump blocks
extracted.

The comparator decides on the rising edge of its gated clock. Each gate
carries a copy of its input device that is inverted while the clock is low,
so the channel charge that the input pair takes at the clock edge is swapped
with the copy rather than drawn through the input network. Without it, GP rose
by about 47 mV for each high phase, the column line's RC carried part of that
into the next compare, and the trip after one compare differed from the trip
in continuous conversion by about 1.5 mV at the column, which calibration
cannot see. The copies have 0.9 of the input device's area (4.5 um against
5 um, both 0.3 um long). At that size the few mV that GP still moves in a
compare no longer reach the next compare through the column line, so a
conversion's crossing compare trips where the lone compare of a calibration
cycle does. With half the area it tripped 0.24 to 0.63 mV later in every
column. For the same reason the sources of the latch NMOS are precharged
to VDD while the clock is low: left floating, they kept the last decision,
and on the drawn comparator a conversion's trip then lay 2.8 mV from the
trip that calibration had nulled.

Each pump leg's current flows through one of two equal cascodes, to VC or to
VIDLE, whose gates swap between VCAS and off. The mirror node under them
keeps its level in both states and no node swings between VC and another
level, so an up step and a down step carry the same charge at any VC. The
row pump_step_ratio holds the larger of up over down and down over up, for
the fine and trim legs with VC at 0.35, 0.45 and 0.55 V, to 1.2.

## Results

Figures from the CI run of commit 93ea024 (`signoff run`, gear integration,
`reltol=1e-3`, the calibration benches at `reltol=1e-4` with trtol 4), and for
the benches that it could not judge from `signoff sim` on 1a9eb50 (conversion5,
conversion3, range, stale; fullscale on 71f6454, which read as in the CI run
of 8e56c51), at the
kit's corners (typical: tt, 1.20 V, 27 C; slow_cold: ss, 1.08 V, 0 C, wcs
passives; fast_hot: ff, 1.32 V, 85 C, bcs passives). The column benches
simulate the comparator and the pump switch block from their extracted
layouts (Magic, capacitance only) and the other blocks from their schematics
with estimated wire loads, and every bias line runs at one column's share of
its array driver. Model figures come from the bench model, on block runs of
the same netlists. The whole row table is in the README.

| Figure | typical | slow_cold | fast_hot | Limit | Source |
| --- | --- | --- | --- | --- | --- |
| Residual offset after calibration, 20 samples (0.2 mV search step) | -0.2 to 0.4 mV | 0.0 mV (all 20) | -0.4 to 0.2 mV | 1.5 mV | extracted |
| Calibration settled, 20 samples | 167 clocks | 167 clocks | 167 clocks | 200 clocks | extracted |
| Offset before calibration, 20 samples (2 mV search step) | sigma 8.2 mV, mean 8.7 mV, -10 to +24 mV | | | reported only | extracted |
| Offset drift over a 20 us row | | | 0.15 mV (0.05 mV search step) | 0.5 mV | extracted |
| Clock-to-output delay at 2 mV overdrive (25 ps time step) | 0.98 ns | 1.95 ns | 0.65 ns | 2 ns | extracted |
| First-stage time, beside the delay | 0.47 ns | 0.89 ns | 0.32 ns | | extracted |
| Codes at five levels (7, 64, 128, 192, 249 read) | 0.6 LSB | | | 1 LSB | extracted |
| Codes at three levels, full scale, mid-span, near dark | 0.2 LSB (255, 128, 3) | 0.2 LSB (255, 128, 3) | 1 LSB (254, 128, 3), more than 1 LSB low just inside full scale | 1 LSB, missed at fast_hot | extracted |
| Full-scale row, crossing error before rounding (reltol 1e-5, CI run of 8e56c51 and `signoff sim` on 71f6454) | 0.21 LSB | 0.03 LSB | 1.38 LSB | 1 LSB, missed | extracted |
| Column power while converting | 49.9 uW | | | 60 uW | extracted |
| Model residual offset against the transistor calibration (0.05 mV search step) | 0.08 mV (0.08 against 0.00) | 0.05 mV (0.00 against -0.05) | 0.20 mV (0.15 against -0.05) | 0.5 mV | model |
| Model, 99.9th percentile over 1000 columns (D7) | 1.00 mV | 0.79 mV | 1.33 mV | 1.5 mV | model |
| Model, fixed-pattern offset sigma over 1000 columns | 0.098 LSB | 0.079 LSB | 0.124 LSB | 0.25 LSB (stretch) | model |
| Model, crossing drift of a full-scale row | 0.19 LSB | 0.03 LSB | 1.45 LSB | | model |
| Model, INL and DNL (endpoint fit) | 0.05, 0.001 LSB | 0.010, 0.0002 LSB | 0.47, 0.017 LSB | | model |
| Pump steps, up against down, VC 0.35 to 0.55 V, column | 1.04 | 1.06 | 1.07 | 1.2 | extracted switches |
| Pump steps, up against down, pump configuration | 1.06 | 1.09 | 1.09 | 1.2 | extracted pump |
| Bias start-up, pump currents within 1 % | 0.83 ms | 1.08 ms | 0.65 ms | 1.5 ms | schematic |
| Comparator delay at 2 mV, block alone | 0.84 ns | 1.74 ns | 0.54 ns | 2 ns | extracted |

The model's decision noise is an estimate from .noise of the comparator
(1.07, 0.89 and 1.30 mV rms at the column), because ngspice has no periodic
noise analysis. At fast_hot it is five times the trim step, so the final
dither walks at random; none of the 1000 model columns ends beyond 1.5 mV. The
model's crossing compare trips 0.02 mV from balance at every corner (its
history term, from the block run of a trip search at the VC where a lone
compare balances), so the array is centred on the calibration's null. The
model is compared with a transistor calibration whose trip search rises
0.05 mV a clock. At fast_hot the two differ by 0.20 mV of the 0.5 mV
allowed (0.42 mV before the decision latch's falling path was widened,
`doc/design_notes.md`).
The model's crossing drift holds only the leakage into the held gates, from
an operating-point block run, and reads 0.07 LSB above the full-scale bench
at fast_hot. Column power rose from 26.3 uW (schematic, CI run of 0443889)
to 48.3 uW with the extracted wiring, the latch-source precharge and the
comparator's wider clock and latch devices, to 49.7 uW with the larger
balance copies and to 49.9 uW with the wider falling decision path; the
shares have not been measured.

The design-review cases from the same runs (extracted): 30 mV of column
offset injected either way calibrated out to -0.8 and 0.8 mV at slow_cold
and -0.6 and 0.8 mV at fast_hot, each in 167 clocks (D6); a one-clock reset
from VC = 0 and GN = 0 left 0.0 mV at typical and at slow_cold, and a
second one-clock reset in the middle of the descent 0.0 mV, all in 167
clocks (D4); a row past full scale read 255 and the next row, 10 mV above the
reset level, read 0 at every corner (D3, R1, `signoff sim` on 1a9eb50); the
stale-decision row read 128 (D1, the same). The first row after a pause of 2300 clocks with one idle refresh read
0.45 mV at fast_hot, against 0.35 mV before the pause (R2, CI run of 8c6b6d5,
now run outside CI with `make review`).

### Array effects, from the model

These come from the model bench's block runs of the same CI run, at one
column's share of each array driver as the conditions above state.

| Case | typical | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Half the array crossing one clock earlier, error of a later column (ramp and VBIAS kicks, columns stepped 100 mV apart) | -0.42 uV | -0.52 uV | -0.31 uV |
| rst_n released 1.5 ms after the supply: nominal residual, 99.9th percentile | 0.08, 1.00 mV | -0.02, 0.91 mV | 0.15, 1.33 mV |
| rst_n released 0.2 ms after the supply: fine down current, nominal residual | 12 %, -41.1 mV | 0.1 %, -31.5 mV | 50 %, -21.4 mV |
| One idle refresh with the input moving by 1 LSB or more: trip shift | 0.46 mV | 0.29 mV | 0.39 mV |
| The same column after the next row's own refresh | 0.00 mV | 0.14 mV | -0.17 mV |

A refresh can move VC by at most its four trim steps, so a moving input
shifts the trip by the same amount at 1 LSB and at 10 LSB, and one still
refresh brings it back within a trim step. The ramp and VBIAS lines are
lumped at their drivers, with no resistance along the row.

## Plots

Written by `tools/datasheet_plots.py` (as `make plots` runs it) from the
outputs of the CI run of 93ea024, with its conversion5 folder, whose run
stopped, replaced by that of `signoff sim` on 1a9eb50. The layout pictures
are from the layouts of 8e56c51, which have not changed since.

![Codes against input level](codes.png)

![Residual offset of every sample](residual_offset.png)

![VC through one calibration](vc_calibration.png)

![Model offsets over 1000 columns](model_histogram.png)

![Comparator layout](comparator_layout.png)

![Pump switch block layout](pump_switches_layout.png)

![Pump source layout](pump_sources_layout.png)

![Bias block layout](bias_layout.png)

## Simulation

The benches run the sequencer in Icarus through d_cosim and drive every
control and count bit through kit buffer cells, the clock with 100 ps
edges (a kit buffer's at slow_cold) through 50 ohm, a ramp line of 1 kohm and 1 pF, a column line of 5 kohm and
1 pF, and VBIAS, VCAS and VIDLE each through 20 kohm with 0.6 pF of column
decoupling. The simulator runs with `reltol=1e-3` and gear integration.
The XSPICE devices force ngspice's truncation tolerance to 1. The
conversion benches set it back to 7 (`set xtrtol=7`), which read a
reference run's full-scale code (reltol 1e-5) in 60 % of the time, and the
stale deck sets 3, which reads its reference's code. The calibration and
powerup benches run at reltol 1e-4 with trtol 4, and so do the calibrations
of the conversion benches, range and stale, which pause before their first
row and resume at their rows' setting. On the extracted netlist
trtol 7 stopped in one run of sixty and settled another 72 clocks late, and
reltol 3e-4 with trtol 4 stopped in one of 32, where trtol 4 at reltol 1e-4
reads the reltol 1e-5 reference runs of those seeds within one search step
(`doc/design_notes.md`). The model bench's transistor calibration searches its trip at 0.05 mV a
clock. The delay bench holds its time step to 25 ps, where its falling delay
agrees with runs at 12.5 ps and at reltol 1e-5. The full-scale bench has no XSPICE device and runs
at reltol 1e-5. Each record is only as long as its case: the first row starts
two clocks after READY, and the conversion3, range and stale records stop 12
clocks after their last row's ideal crossing.

## Bench CPU time

Wall time of each run in the CI runs of commits 93ea024 and 8e56c51, on 8
cores with the three configurations at once and about 8 runs at a time, so
each is close to the run's CPU time under that load. The model bench runs
its transistor calibration beside its block runs, three block runs at a
time, so its wall time is below its CPU time. In 93ea024 the clock reaches
the column as a ramp instead of through a kit buffer. Its machine ran the
unchanged block benches 1.7 to 1.8 times slower than that of 8e56c51
(comparator_delay 379 to 387 s against 209 to 237 s), and up to eight
`signoff sim` runs ran beside it in its first 20 minutes and from its 87th,
so its first runs (conversion3, delay, drift, conversion5) and its later
ones (the last calibration samples, uncalibrated, the project's rows and the
faults) took up to twice their CPU time. It took 152.9 minutes: 133
for the rows and 20 for the planted faults, which signoff runs last with two
cores each, so the model bench's three corners take two waves. The CI run of
8e56c51 took 142.6 minutes (116 and 26), and that of 0e1f785 84.8 (75 and
9) on a machine 1.4 to 1.6 times faster than that of 8e56c51.

| Bench | Runs | 93ea024 | 8e56c51 | What it simulates |
| --- | --- | --- | --- | --- |
| calibration | 60 | 486 s median, 570 s worst | 412 s median, 554 s worst | reset, calibration, a row two clocks after READY, trip search stopped after the crossing (reltol 1e-4, trtol 4) |
| uncalibrated | 20 | 75 s median, 83 s worst | 68 s median, 107 s worst | VC held by PRESET, a 2 mV a clock trip search, controls through kit cells (trtol 4) |
| drift | 1 | 3222 s | 2917 s | two rows 20 us apart, trip searches |
| delay | 3 | 1914 s median, 1926 s worst | 1344 s median, 1414 s worst | one row, 80 clocks of CONV, 25 ps time steps |
| conversion5 | 1 | stopped at 1.30 us after 424 s | 3293 s | calibration and five rows with the count latches |
| conversion3 | 3 | 2042 s median, 2156 s worst | 1873 s median, 2066 s worst | calibration, two rows and the near-dark row to its crossing |
| model | 3 | 634 s median wall; 644 to 773 s of block runs and 540 to 546 s of transistor calibration, CPU | 815 s median wall; 604 to 631 s and 552 to 604 s | block runs for the model's parameters, one calibration (0.05 mV search), the model |
| fullscale | 3 | past its 20-minute time-out; 830 to 897 s in `signoff sim` on 71f6454, three at a time | 824 s median, 825 s worst | one full-scale row of the input network at reltol 1e-5 |
| reach | 4 | 749 s median, 770 s worst | 491 s median, 502 s worst | calibration with 30 mV injected, trip search |
| powerup, powerup_mid | 3 | 801 to 887 s | 417 to 592 s | reset from VC = 0, calibration, trip search |
| range | 3 | 1387 and 1502 s, typical stopped at 1.30 us | 837 s median, 849 s worst | calibration, the row past full scale and the next row to its crossing |
| stale | 1 | 1082 s | 596 s | one row with the nudged column, to its crossing |
| pump_steps | 3 | 178 to 210 s | 77 to 94 s | three pumps, one pulse of each leg each way |
| bias_startup | 3 | 2 s | 1 s | the bias block with 1000 columns of mirror gates |
| comparator_delay (drawn comparator) | 3 | 379 to 387 s | 209 to 237 s | the extracted comparator alone |
| pump_steps (drawn pump) | 3 | 710 to 771 s | 407 to 422 s | the extracted pump switches, sources and bias |
| trim_up_as_fine, refresh_one_cycle_short, column_cap_quarter (planted faults) | 3, 1 and 3 | 170 to 210 s, under 3 s, 568 to 649 s | 73 to 124 s, under 2 s, 630 to 1004 s | pump_steps, the sequencer bench and the model bench on the patched copies |
| sequencer, flow | 1 each | under 1 min, 364 s | under 1 min, 260 s | Icarus benches, stock OpenROAD flow |
| pause (`make review`, outside CI) | 1 | 1296 s (CI run of 8c6b6d5) | | calibration, a trip search, 2300 clocks with an idle refresh, a second trip search |
