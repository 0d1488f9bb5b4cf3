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
two blocks (Magic, capacitance only), as in their own configurations, and so
do the column benches, as the signed-off column does. The sampler, bias, pump
sources and kit buffers are schematics, so signoff labels every row "on the
schematic".

signoff refuses a configuration of kind analog whose corners include no
typical one, so `signoff/crossings.toml` is of kind models with
`models.no_liberty`, like `signoff/snipslope.toml`. In kind models the kit
buffers of the block benches come from the kit's SPICE and not from its
layout. The same configuration run at slow_cold read 1.879 ns and 1.063 on
the two block benches, against 1.879 ns and 1.06 from the signed-off
configurations, so this does not move the figures.

## Results

One run of `make crossings` on the cells and benches of commit a3f9bfc
(extracted comparator and pump switches, the latch-source precharge, the
row window's sampling rhythm, calibration at reltol 1e-4 with trtol 2), with
gear integration at reltol 1e-3 elsewhere (the full-scale deck sets 1e-5).
The calibration runs use nominal devices, one run a corner, and the residual
offset comes in steps of 0.2 mV from the trip search. The figures are those
of `spec/values.csv` in the two run folders. Every row is met.

| Bench | Row | Netlist | slow_cold_high | fast_hot_low | slow_cold_bcs | fast_hot_wcs | Limit | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| comparator_delay | comparator_delay | extracted comparator | 0.842 ns | 0.873 ns | 1.731 ns | 0.573 ns | 2 ns | met |
| pump_steps | pump_step_ratio | extracted pump switches | 1.108 | 1.092 | 1.080 | 1.080 | 1.2 | met |
| bias_startup | bias_startup | schematic | 898 us | 721 us | 982 us | 693 us | 1500 us | met |
| fullscale | fullscale_error | extracted column | 0.059 LSB | 0.690 LSB | 0.023 LSB | 0.949 LSB | 1 LSB | met |
| calibration | residual_offset | extracted column | 0.4 mV | 0.2 mV | 0.4 mV | 0.2 mV | 1.5 mV | met |
| calibration | calibration_settle | extracted column | 167 clocks | 167 clocks | 167 clocks | 167 clocks | 200 clocks | met |
| delay | clock_to_output | extracted column | 0.980 ns | 1.018 ns | 1.976 ns | 0.678 ns | 2 ns | met |

The closest passes are the column's clock-to-output at slow_cold_bcs, 24 ps
under 2 ns, and the full-scale row at fast_hot_wcs, 0.05 LSB under 1 LSB.
The full-scale row still misses at the signed-off fast_hot corner (1.09 LSB,
`signoff/pending`).

An earlier run, on commit 5f266be with the column benches on schematics and
calibration at trtol 1, missed the full-scale row at fast_hot_wcs
(1.057 LSB); every other row was met there too.

## CPU time

Each run is one single-threaded ngspice process. The times below are the
wall times of each run folder on a machine shared with other simulations,
so they are upper bounds of the CPU time. The whole target took about 21
minutes of wall time with two runs at a time.

| Bench | slow_cold_high | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
| --- | --- | --- | --- | --- |
| comparator_delay | 46 s | 45 s | 48 s | 46 s |
| pump_steps | 36 s | 37 s | 36 s | 37 s |
| bias_startup | 1 s | 1 s | 1 s | 1 s |
| fullscale | 368 s | 331 s | 376 s | 338 s |
| calibration | 263 s | 239 s | 264 s | 242 s |
| delay | 259 s | 235 s | 268 s | 251 s |
