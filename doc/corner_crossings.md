# Corner crossings

Each block's shortest bench also runs at four corners that cross the three
signed-off ones. These runs are too long for CI. `make crossings` runs them
from `signoff/crossings.toml` with two simulations at a time and leaves them in
`build/signoff/crossings.drawn` and `build/signoff/crossings.column`. The
target exits with status 1 while any row is missed, after both parts have run.

## Corners

Each crossing keeps the transistors and temperature of slow_cold or fast_hot
and takes the other extreme of the supply or of the passives.

| Corner | Process | Supply | Temperature | Resistors, capacitors, HBT |
| --- | --- | --- | --- | --- |
| slow_cold_high | ss | 1.32 V | 0 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_cold_bcs | ss | 1.08 V | 0 C | bcs |
| fast_hot_wcs | ff | 1.32 V | 85 C | wcs |

## Netlists

The comparator and pump switch benches run on the extracted layouts of those
two blocks (Magic, capacitance only), as in their own configurations. The
sampler, bias, pump sources and kit buffers of these benches are schematics,
so signoff labels their rows "on the schematic". The column benches now run
on the extracted comparator and pump switches too, as the signed-off column
does. The run recorded below predates that: it ran the column benches with
`--schematic`, on the schematics of the drawn leaves with estimated wire
loads.

signoff refuses a configuration of kind analog whose corners include no
typical one, so `signoff/crossings.toml` is of kind models with
`models.no_liberty`, like `signoff/snipslope.toml`. In kind models the kit
buffers of the block benches come from the kit's SPICE and not from its
layout. The same configuration run at slow_cold read 1.879 ns and 1.063 on
the two block benches, against 1.879 ns and 1.06 from the signed-off
configurations, so this does not move the figures.

## Results

One run of `make crossings` on the comparator, sequencer and benches of
commit 5f266be (before the latch-source precharge, the sampling rhythm of the
row window and the calibration benches' reltol 1e-4), with gear
integration at reltol 1e-3 (the full-scale deck sets 1e-5). The calibration
runs keep the truncation tolerance of 1 that the XSPICE devices force. They
use nominal devices, one run a corner, and the residual offset comes in steps
of 0.2 mV from the trip search. The figures are those of
`spec/values.csv` in the two run folders.

| Bench | Row | Netlist | slow_cold_high | fast_hot_low | slow_cold_bcs | fast_hot_wcs | Limit | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| comparator_delay | comparator_delay | extracted comparator | 0.954 ns | 1.000 ns | 1.863 ns | 0.668 ns | 2 ns | met |
| pump_steps | pump_step_ratio | extracted pump switches | 1.108 | 1.092 | 1.080 | 1.080 | 1.2 | met |
| bias_startup | bias_startup | schematic | 898 us | 721 us | 982 us | 693 us | 1500 us | met |
| fullscale | fullscale_error | schematic | 0.082 LSB | 0.785 LSB | 0.029 LSB | 1.057 LSB | 1 LSB | missed |
| calibration | residual_offset | schematic | 0.4 mV | 0.2 mV | 0.4 mV | 0.4 mV | 1.5 mV | met |
| calibration | calibration_settle | schematic | 167 clocks | 167 clocks | 167 clocks | 167 clocks | 200 clocks | met |
| delay | clock_to_output | schematic | 0.699 ns | 0.759 ns | 1.319 ns | 0.509 ns | 2 ns | met |

## Failures

The full-scale row of the sampler, comparator and logic misses at
fast_hot_wcs. Row fullscale_error reads 1.057 LSB there against 1 LSB, which
is 0.057 LSB over. The error is positive, so the crossing comes early. The
same row misses at the signed-off fast_hot corner as well (1.23 LSB in
`doc/datasheet.md`), while fast_hot_low at 1.08 V reads 0.785 LSB.

The closest pass is the comparator alone at slow_cold_bcs, 1.863 ns against
2 ns.

## CPU time

Each run is one single-threaded ngspice process. Its CPU time was read from
/proc once a second, so a figure may be up to 1 s low. The bias runs ended
between two readings and were timed again alone with `/usr/bin/time`. The
whole target took 43.3 CPU minutes (2598 s) and 21 min 50 s of wall time on a
shared machine with 8 cores.

| Bench | slow_cold_high | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
| --- | --- | --- | --- | --- |
| comparator_delay | 42 s | 42 s | 41 s | 40 s |
| pump_steps | 34 s | 34 s | 33 s | 34 s |
| bias_startup | 0.5 s | 0.5 s | 0.5 s | 0.5 s |
| fullscale | 291 s | 249 s | 278 s | 260 s |
| calibration | 127 s | 116 s | 123 s | 119 s |
| delay | 188 s | 170 s | 182 s | 174 s |
