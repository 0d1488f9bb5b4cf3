# Design notes

Each failure met while designing the column, with its cause and the fix. All
figures here are schematic figures from plain ngspice runs of the decks named.

## Sampler

**Switch time constant over budget.** At W/L = 1.5 (0.45 um / 0.3 um) the GP
switch settled a 20 mV step with a time constant of 5.5 ns at slow_cold,
against 4.5 ns. GP carries CR, CS and the comparator gate, so it is slower than
GN. The switches are now 0.7 um / 0.3 um (3.6 ns at slow_cold, 2.1 ns at
typical). Both switches keep the same size, so their injection stays matched.

## Comparator

**Offset dominated by the second stage.** The first cut had a gate-referred
offset sigma of 15.3 mV over 10 seeds at typical (`comparator_offset.sp`).
With mismatch on the first stage alone it was about 1.5 mV. The latch NMOS
(0.6 um / 0.13 um) sat directly on the clocked tail and regenerated from their
own imbalance before DIP and DIN had separated. Two NMOS driven by DIP and DIN
now sit between the latch NMOS and the tail, so no latch current flows until
the first stage has risen, and the latch devices are larger. Sigma fell to
3.6 mV at typical and 2.4 mV at slow_cold, with a systematic +2.3 mV.

**DEC held its last decision.** The SR latch loaded the second-stage outputs
differently in each state, which gave the second stage a memory. Equal
inverters now buffer both outputs into a NOR latch.

**kc reversed with a long compensation pair.** At L = 1 um the compensation
pair drew its large channel charge from DIP at the clock edge, which reversed
the early difference. It is now 3 um / 0.5 um. kc is still non-linear (0.16 at
VBIAS, 0.008 near VC = 0.7 V at slow_cold), because the compensation device
runs out of gate drive there. This is open.

**Calibration and conversion disagreed by 1.85 mV.** With the comparator
above, the first calibration of the column left a residual offset of +1.85 mV
at typical (calibration bench, reltol 1e-4). Calibration nulls the offset of
the first compare after a sample, while a conversion compares on every clock
with the switches open. Block decks with the real sampler and 1 kohm / 5 kohm
ramp and column lines showed trips of -3.3 mV after one compare, -1.8 mV after
two and -2.4 mV when clocked continuously (column-referred). Two causes were
found. The input pair's channel charge lifted GP and GN by about 47 mV for the
whole high phase, and on GP part of that went into the column line's RC and
was still recovering at the next compare, while GN sits on a plain capacitor.
The tail also floated during reset, at 0.56 V after a long sample but 0.77 V
after a compare. The tail is now reset to ground while the clock is low, and
each gate carries a copy of its input device that is inverted while the clock
is low and off while it is high, so the channel charge is swapped rather than
drawn through the input network. The kick on GP fell to 2.2 mV and the three
trips now agree within 0.18 mV. The cost is 8.6 uW at typical (35.2 uW for the
comparator) and a 15 % lower kc. A first try with precharged cascodes removed
the residue but dumped the cascode charge onto DIP and DIN, which raised the
offset sigma to 15 mV.

**Stall near the trip point.** With an input near the trip, both second-stage
outputs fell to about 0.58 V and waited while DIP and DIN rose to the tail.
The SR latch still ended on the right side. The latch PMOS were widened; it has
not been checked whether this removed the stall.

**Full scale early at fast_hot: gate current into GP.** In a bright row GP
sits near 0.09 V for much of CONV, with 1.2 V across the gates of the input
device (clock high) and its balance copy (clock low), and their tunnelling
current pulls GP up, while GN stays at VBIAS. The bench fullscale (sampler,
comparator and column_logic, no XSPICE device, reltol 1e-5) reads the charge
error of one full-scale row before rounding: 2.55 LSB early at fast_hot with
the first cut. The column-referred error is that charge over CR, so it falls
with less gate area on GP or larger coupling capacitors:

| Variant | fullscale at fast_hot |
| --- | --- |
| first cut (CR, CS 150 fF, input 10 um / 0.3 um, balance copy as input) | 2.55 LSB |
| CR, CS 300 fF | 1.49 LSB |
| CR, CS 300 fF, input and balance copy 5 um | 0.91 LSB |
| CR, CS 300 fF, input 5 um, balance copy 2.5 um | 0.71 LSB |
| CR, CS 450 fF, input and balance copy 5 um | 0.65 LSB |
| CR, CS 450 fF and switches 2.1 um, input 5 um, balance copy 2.5 um | 0.86 LSB |
| CR, CS 150 fF, input 5 um, balance copy 2.5 um (kept) | 1.22 LSB |

The larger capacitors broke calibration, though. With CR and CS at 300 or
450 fF, typical samples settled at 231 to 235 clocks and 30 mV of injected
offset left 2.0 to 2.6 mV at slow_cold (bench reach), while the smaller input
pair with 150 fF capacitors settled at 167 clocks on every run and left at
most 1 mV. The same 2 fF of kick on GP costs more of the column line's
recovery when CS is larger, and the first compare after a sample sees a
different share of it than the compares of a trip search. The kept variant
halves the input pair and quarters the balance copy: the fully inverted copy
holds about the input device's channel charge at half its area, and kc
doubled (0.35 against 0.18 at VBIAS, typical, `comparator_offset.sp`), which
gives the reach. The full-scale row stays 1.22 LSB early at fast_hot, so the
row fullscale_error is open.

**Crossing compare later than a calibration compare: the kick left on the
column line.** With the balance copies at 2.5 um a conversion's crossing
compare tripped 0.24 to 0.63 mV (column-referred) later than the lone
compare after a sample that calibration nulls, the same in every column. It
set the middle of the model's array (the D7 row missed at fast_hot, 1.76 mV).
The copies swap most of the input device's channel charge but not all, so
GP still moves by a few mV while the clock is high, and part of that reaches
the column line through CS. The line gives it back with its own time
constant (5 kohm and 1 pF, about 5.8 ns), so each compare starts with what
the one before left, while the compare of a calibration cycle has none
before it. Copies of `benches/model/comparator_trip.sp` at VC 0.45 V, one
compare at the eighth clock with none before it against the eighth of
eight with seven 3.1 mV (1 LSB) below, give the term:

| Balance copies, W (ng = 5, L = 0.3 um) | typical | slow_cold | fast_hot |
| --- | --- | --- | --- |
| 2.0 um | 0.53 mV | | |
| 2.5 um (was drawn) | 0.41 mV | 0.26 mV | 0.63 mV |
| 3.0 um | 0.31 mV | | |
| 3.5 um | 0.19 mV | | |
| 4.0 um | 0.08 mV | 0.03 mV | 0.18 mV |
| 4.5 um (drawn now) | -0.03 mV | -0.05 mV | 0.04 mV |
| 5.0 um | -0.15 mV | | |

These are schematic runs. On the extracted comparator at 2.5 um the same case
reads 0.40 mV at typical against 0.41 in the schematic, and with the column
line at 100 ohm it reads 0.003 mV, so the line alone carries the term. The
copies are now 4.5 um, 0.9 of the input device's area. The comparator keeps
its outline (21.12 um by 29.25 um), passes DRC and LVS, and its configuration
reads 1.74 ns at slow_cold (1.75 before). The cost is gate area on GP and GN:
the fully inverted copies tunnel while the clock is low. At fast_hot the
full-scale bench's crossing error rose from 1.09 to 1.38 LSB (CI runs of
a9bafcc and 40a3d06) and the model's full-scale drift from 1.28 to 1.45 LSB,
on a row that was already open, and conversion3's full-scale row now reads
254 instead of 255, which puts codes_corners at its limit of 1 LSB at
fast_hot. Column power rose from 48.3 to 49.7 uW.

**Falling decision over 2 ns at slow_cold.** The delay bench read its
compares at ngspice's default time step for `.tran 0.5n`, where the record's
steps between a compare's clock edge and DEC reached 0.14 ns, and read
1.961 ns at slow_cold in the CI run of 0e1f785. Copies of that slow_cold
deck (the comparator as drawn then) at other settings, gear integration,
seven runs at once on 8 cores:

| Maximum step, reltol | DEC falling | overdrive | DEC rising | CPU |
| --- | --- | --- | --- | --- |
| 0.5 ns, 1e-3 (the bench's) | 1.961 ns | -1.93 mV | 1.833 ns | 651 s |
| 0.05 ns, 1e-3 | 1.998 ns | -1.95 mV | 1.868 ns | 1014 s |
| 0.025 ns, 1e-3 | 2.014 ns | -2.09 mV | 1.888 ns | 1491 s |
| 0.05 ns, 1e-4 | 2.003 ns | -2.09 mV | 1.874 ns | 1569 s |
| 0.025 ns, 1e-4 | 2.010 ns | -2.16 mV | 1.882 ns | 2094 s |
| 0.0125 ns, 1e-4 | 2.014 ns | -2.09 mV | 1.886 ns | 2976 s |
| 0.025 ns, 1e-5 | 2.011 ns | -2.16 mV | 1.884 ns | 2853 s |

At 0.025 ns and reltol 1e-3 the falling delay agrees with the 0.0125 ns run
at reltol 1e-4 within 1 ps at the same overdrive, and with the reltol 1e-5
run within 3 ps, so the falling decision took 2.01 ns against 2 ns. The bench
now holds its step to 25 ps, and the project row delay_compare_step reads
the largest step of the record between each read compare's clock edge and
its DEC edge. To pay for the finer step the record stops 80 clocks into CONV
instead of 132: the centre of the input rises from 2 mV below the trip at
zero offset to 2 mV above it, which covers a trip within +-1.8 mV (the CI
run of 8e56c51 found 0.58 to 1.06 mV), and `tools/measure.py` fails the bench if the compare it reads lies
more than 0.25 mV from the overdrive.

The falling decision passes one stage more than the rising one: rst, q, qb
and DEC against set, qb and DEC. In a copy of the column deck at 0.05 ns the
falling compare's rstb fell 1.33 ns after the clock, then rst took 0.34 ns,
q 0.10, qb 0.12 and DEC 0.12 ns; the rising compare's setb fell at 1.33 ns,
then set took 0.32, qb 0.12 and DEC 0.10 ns. The devices of the falling path
are now wider: xm_qn1 2 um (was 1.2), xm_qbp1 and xm_qbp2 3 um (2), xm_decn1
2 um in two fingers (1). The comparator alone (comparator_delay at slow_cold,
extracted) reads 1.739 ns rising and 1.680 ns falling, against 1.712 and
1.743 ns before; the column deck at 0.05 ns read 1.923 and 1.912 ns, against
1.868 and 1.998. The outline stays 21.12 by 29.25 um, DRC and LVS clean. The delay bench at
25 ps (`signoff sim`, slow_cold) reads 1.911 ns rising and 1.959 ns falling,
at 2.17 and -1.82 mV; the model bench's transistor calibrations read 0.00,
-0.05 and -0.05 mV (typical, slow_cold, fast_hot) and model_agreement 0.08,
0.05 and 0.20 mV. At fast_hot the transistor calibration read -0.30 mV with
the latch as drawn before, so part of the gap that "History taken where the
columns sit, and read finely" could not place was the decision latch's
(xm_decn1 at 2 um alone read -0.10 mV); how the latch reaches the trip is
not known.

Three other fixes were tried on the comparator alone or in the column and
dropped:

1. A pull-down on DEC straight from rst (2 um): its gate load slowed rst by
   0.21 ns, and the falling delay rose to 1.779 ns (1.862 ns at 0.6 um).
2. qb pulled up straight from rstb, and q from setb through a clear-gated
   PMOS: the second stage's extra load slowed both edges, 1.912 ns rising
   and 1.874 ns falling, and the latch row grew by 1 um.
3. The wider falling path with the set and rst buffer PMOS at 3 um (2):
   1.716 and 1.658 ns alone, 1.888 and 1.938 ns in the column at 25 ps, but
   the model bench's transistor calibration at fast_hot then read -1.15 mV,
   against -0.30 mV as drawn before and -0.05 mV with the wider falling path
   alone (copies of that run's deck with those two comparators spliced in). A larger gate
   on setb and rstb gives the crossing compare a memory of the compares before
   it, as a direct load on them did before the buffers.

## Charge pump and bias

**NMOS mirror followed VC.** The long halo NMOS gained 18 % to 20 % of current
between 0.17 V and 0.45 V of drain, so up and down differed by 20 %. Cascodes
with their gates on VBIAS, and NMOS units of 0.25 um / 16 um, brought the
mismatch to within 3 % over corners at VC = VBIAS (`pump_range.sp`).

**Trim down step 70 % too large.** The VC switch turned off while the leg node
floated, so all of its channel charge went to VC. The steering now
breaks before it makes: the VC switch moves only while the VBIAS switch is off,
at both edges.

**Extra charge on up steps.** The two PMOS switches of a leg had unequal
widths, so their overlap charges did not cancel. Both switches of a pair are
now the same width.

**Trim step sign at the range ends.** Each pulse moves the leg node between
VBIAS and VC, and that node's charge lands on VC, so the trim step had the
wrong sign at VC = 0.2 V and 0.7 V. PMOS cascodes, minimum switches and a short
trim NMOS cascode keep the sign right, with a thin margin (0.008 mV down at
0.2 V at slow_cold).

**Hold leakage 13 pA at fast_hot.** PMOS drain leakage of a 1 um preset PMOS
and 0.3 um switches. Narrower PMOS devices brought it to 4.3 pA at VC = 0.45 V
(`pump_leakage.sp`, a block deck of the first pump, removed with it), against the 20 pA budget.

**Step spread 0.62x to 1.57x.** The reference current is now divided through a
device of another length than the reference diode (2 um against 1 um), which
narrowed the fine step to 0.68x to 1.42x of typical.

**Up and down steps unequal away from VBIAS.** With break-before-make drain
switches, every pulse moved the leg node between VBIAS and VC and left that
node's charge on VC whatever the direction, so trim up and down steps were
0.132 and 0.083 mV at VC = 0.39 V at slow_cold, and one stray refresh
decision took three compares to undo. The legs are now steered by two equal
cascodes each, one to VC and one to a rail, whose gates swap between VCAS and
off (`cells/pump_switches.sp`). The mirror node holds its level in both states
and no node swings between VC and another level. Up against down, fine and
trim, VC preset at 0.35, 0.45 and 0.55 V (`signoff sim` of bench pump_steps,
schematic, reltol 1e-3): at most 1.05 at typical, 1.07 at slow_cold and 1.06
at fast_hot. The idle current now goes to the rails, off VBIAS.

**Coarse up leg dead at slow_cold.** The first cut of the switched cascodes
used the old 9.6 um / 0.5 um coarse PMOS cascode. Its gate, pulled from VDD
down to VCAS at every coarse up pulse, put about 27 fC on the VCAS line
(20 kohm, 0.6 pF a column), which rose enough to starve the leg: the coarse up
step was 0.027 mV against a 3.6 mV coarse down step (pump_steps at
slow_cold). The coarse PMOS cascodes are now 2.4 um / 0.13 um, and the step is
3.5 mV up against 3.6 mV down.

**Bias lines need a millisecond under an array's load.** With the mirror
gates of 999 more columns on VBP and VBN (about 1.2 nF a line) and a 1 us
supply ramp, the fine down current of a column reached 99 % of its final
value after 1.08 ms at slow_cold, 0.83 ms at typical and 0.65 ms at fast_hot
(bench bias_startup, schematic). Only the mirror devices of the bias block
charge the lines. The datasheet states a minimum of 1.5 ms from the supply
to the release of rst_n, and the row bias_startup holds the bench to it.

**Mirror node moved at every swap.** With the idle cascodes draining into the
rails, the VC cascode and its idle twin had very different drain voltages,
so the mirror node under them moved by tens of mV whenever the current
changed path, and charging that node came out of the step. On the drawn
block the ratio of trim steps was 1.30 at fast_hot on the first layout and
1.14 once the trim mirror nodes were cut to about 0.5 fF; 2 fF more on each
took the schematic to 1.44. The idle cascodes now drain into VIDLE, a line
of its own at VBIAS's level, which gives 1.03, 1.05 and 1.06 at the three
corners on the schematic and 1.19 with the 2 fF added.

**Refresh decisions off the dither's trip with the array's VBIAS.** With
VBIAS at one column's share of the array driver (20 kohm, 0.6 pF), typical
sample 2 settled at 231 clocks: the dither ended 0, 1 and the first two
refresh decisions were 1 again. A reference run at reltol 1e-5 read the same,
so it is not numerical. With a 500 ohm source, or 2.4 pF of decoupling on
the 20 kohm line, both samples settled at 167 clocks. The sampling switches
draw their channel charge from the line at turn-on, and a 2-clock calibration
sample ends while the line is still recovering, where the first refresh
sample, the tail of the row's 28-clock window, ended on a settled line. The
compensation reference therefore held a different level for that compare.
The sequencer now opens the switches for the last two clocks of a row or
idle window, as long as a cycle's compare and pump, so the first refresh
sample starts from a turn-on like every other cycle. A first try opened them
for one clock only: both samples then settled at 167 clocks on the earlier
comparator, but with the smaller input pair (kc twice as large, so the
reference's level counts twice as much) 2 of the first 10 typical samples
still settled at 231, each with the first two refresh decisions going the
dither's last way. With two clocks all 20 typical samples settled at 167
clocks, on the extracted comparator and pump switches.

## Layout

**Comparator trip moved by the wiring.** The first drawing of the comparator
moved the trip beyond 50 mV at the column, because DIP carried 6 fF more
coupling to the tail than DIN, and 0.17 fF on DIP alone moves the trip by
2.6 mV. The core is now a left half and its mirror image, every pair of nets
crosses the axis once, and the matched pairs use the pattern d-abba|baab-d.
The extracted trip now lies within 0.7 mV of the schematic's
(`signoff run signoff/comparator.toml`, bench comparator_delay).

**Delay margin at slow_cold.** The extracted comparator's clock-to-output
delay at 2 mV is 1.88 ns at slow_cold against 1.19 ns on the schematic, so
the wiring takes most of the margin to 2 ns. Each group's coupling costs
0.2 to 0.4 ns (the second-stage nets most); wider spacing and other row
orders made it worse.

**Mirror nodes in the pump drawing.** The first pump drawing read 1.30 at
fast_hot for the ratio of steps, because the trim mirror nodes carried
1.3 fF; short Metal1 bars under both twins cut them to 0.5 fF. See the
VIDLE note above for the change that made the steps insensitive to them.

**Column on the extracted comparator: the latch sources remembered.** With
the comparator and the pump switches extracted in the column benches, the
residual offset at slow_cold read -1.2 to -2.6 mV over 20 samples (+0.2 and
+0.4 mV on the schematic), and the column's delay at slow_cold rose to
2.35 ns. The block deck `benches/blocks/comparator_trips.sp` (sampler,
comparator and lines, no XSPICE device, slow_cold, reltol 1e-4) compares the
trip of the first compare after a sample (a) with the trip of the tenth
compare on consecutive clocks after nine low decisions (b), as a conversion
sees it. On the schematic (b) - (a) was +0.23 mV, on the extracted netlist
-2.78 mV. Removing single extracted couplings from copies of the netlist
found the cause: not GP or GN (every GP and GN coupling removed changed the
difference by 0.02 mV) and not the reference gate (every vref coupling
removed left -2.77 mV), but the latch NMOS sources sets and rsts, which
couple 1.16 fF to each other and more to the latch nodes. With their
couplings removed the difference was +0.24 mV. Those nodes were never reset:
in the low phase they crept up towards VDD less a threshold, the side that had
just won lagged, and each compare's trip followed the last decision. Two
small PMOS now precharge sets and rsts to VDD while the clock is low. The
difference is then +0.254 mV on both the schematic and the extracted
netlist, and the column on both extracted blocks calibrates to 0.2 to
0.4 mV at every corner (6 samples at slow_cold, 4 at typical and fast_hot).

Three layout changes were tried first and dropped. Reordering the
regeneration channel's tracks (rsts, rstb, setb, sets) cut sets to rstb from
1.30 to 0.61 fF but raised setb to rstb from 2.2 to 3.4 fF, and read
-3.15 mV. Trunks at least 1.5 um apart cut sets to rsts to 0.63 fF and read
-0.92 mV, and drawing the second-stage input devices drain-left cut it to
0.54 fF; each cost about 0.05 ns of delay and left about 1 mV. A first form of
the trip deck held one level on every compare, so near the trip the
decisions alternated and mixed the two histories (+2.81 mV extracted); the
deck now forces nine low decisions before the tenth compare.

**Delay on the extracted comparator.** What-if runs of comparator_delay at
slow_cold on the extracted netlist (1.88 ns) with one group of wire
capacitance removed read 1.47 ns without the second-stage nets, 1.52 ns
without dip, din and tail, 1.58 ns without the latch nets and 1.69 ns
without the clock nets. The precharge alone raised the delay to 1.97 ns.
Wider clock drivers (the first clock inverter's NMOS and the second's PMOS
at 2 um), second-stage buffer PMOS and decision-latch pull devices at twice
their width bring it to 1.75 ns on the block and 1.99 ns in the column at
slow_cold (the column's clock gate and DEC load add 0.24 ns). A 2 um output
NMOS gained only 0.04 ns and was not kept.

**Layouts drawn at once crash the kit's PyCell library.** Drawing several
copies of the comparator at the same time (one per candidate while sizing
the falling decision path) stopped two of three scripts with
"No such file or directory: '/tmp/via_stack_code_pre.py'": the kit's PyCell
library writes each preprocessed module to a fixed name in the temporary
folder and removes it after loading, so parallel runs delete each other's
file. Each copy now draws with its own TMPDIR; `make layout` draws one
layout after another and is not affected.

**Kit DRC passes a gap between two wide lines.** A planted slip that drew
the pump's Metal3 supply spines 0.42 um wide at a 0.65 um pitch (0.23 um
apart, against 0.24 um beside a wide line) passed the kit's DRC deck, whose
wide-space check is shielded, so the wide line's own edge hides the gap. The
own rule script (`tools/layout_rules.py`, `make rules`) reports it, and the
fault pump_spines_too_close is aimed at that script.

**Pump sources and bias drawn.** Both blocks are drawn from the pump's unit
devices, each a single-finger PCell (PMOS 1 um / 4 um, NMOS 0.25 um / 16 um)
placed source left and drain right, so every leg has the same orientation.
The units of a column stand on one poly plate, which is contacted in a strip
at each end, and a dummy closes each column. The dummies have their own
poly, tied to the rail with their source and drain, because LVS drops a
dummy only when its drain, gate and source share one net. A dummy on the
plate would keep its gate on VBP or VBN and count as an extra device.
Each drain is taken on a Metal2 stub to a Metal3 trunk for its net, and the
trunks carry the port labels.

In pump_sources the NMOS units form one column of 37, and the PMOS units two
columns of 18 and 19 that are staggered by half a pitch. The trim unit sits
on the centroid of both arrays with the four fine units around it. In the
bias the PMOS line is four columns of 24 units, with the copy units on
diagonals, one unit in three down each column (64 diode units on VBP, 32
copy units driving VBN). The NMOS line is a column of 32 units, and the reference and
divider sit below it on one gate bar. The resistor string stands between
the two lines, and the two 20 um x 20 um MIM capacitors lie over them.

| Block | Size | Area | DRC | LVS | Wiring |
| --- | --- | --- | --- | --- | --- |
| pump_sources | 33.3 um x 31.5 um | 1050 um2 | 0 errors | match | 88 fF |
| bias | 53.0 um x 37.8 um | 2001 um2 | 0 errors | match | 176 fF |

**Fine trunks loaded by the coarse stubs.** The first pump_sources drawing
spread the fine units over the arrays, with their centroid on the trim unit.
The fine trunks then ran 12 um beside the coarse trunks and under about 20
coarse stubs, which put 3.9 fF between sc and sf and 3.7 fF between yc and
yf, and the step ratio read 1.105 at fast_hot (`signoff sim` of bench
pump_steps in run folder `/work/runs/layout/r1`, pump_sources and
pump_switches extracted, bias schematic). The fine units now
stand next to the trim unit, so their trunks span only the cluster. The
fine nodes carry 2.6 fF (sf) and 1.5 fF (yf) of wiring, the trim nodes
0.55 fF and 0.51 fF, and the ratio reads 1.090 at fast_hot.

**pSD notch between the PMOS columns.** Each PMOS PCell brings its own pSD,
and two columns 0.6 um apart left a 0.24 um gap between them (pSD.b,
0.31 um). One pSD shape now covers both columns.

**Resistor blocks too close.** At a 1.2 um pitch the SalBlock and EXTBlock
shapes of neighbouring rppd strips were 0.3 um apart (Sal.b 0.42 um,
EXTB.b 0.31 um). The pitch is now 1.4 um.

**Reference gate bar on the active.** The poly bar that joins the
reference's eight fingers and the divider's gate was first drawn up to the
active edge between the fingers (Gat.d). It now stops 0.18 um off the
channel, where the fingers' own poly ends.

**Resistor string joined in the wrong order.** The first drawing put the
jumpers between the rppd strips on the ends that VDD and NREF also took, so
LVS found three resistors where the schematic's string is one, and two
strip ends open. The jumpers now alternate top, bottom, top, which leaves
VDD and NREF on the bottom ends, next to the PMOS rail and the reference.

**Via off the end of the VBN trunk.** The lower gate strip of the NMOS
line in the bias lay below the first drain, past the end of its trunk
(M3.c1). The trunk now runs from strip to strip.

**Pump steps on the extracted blocks.** With pump_switches, pump_sources and
bias all extracted, the step ratio, up against down for the fine and trim
steps with VC preset at 0.35, 0.45 and 0.55 V, reads as below (`signoff run
signoff/pump.toml`, run folder `/work/runs/layout/r3`, extracted layout,
capacitance only). The worst cases are the fine step at VC = 0.55 V at
slow_cold and the trim step at VC = 0.35 V at fast_hot.

| Netlists | typical | slow_cold | fast_hot | Limit |
| --- | --- | --- | --- | --- |
| pump_switches extracted, the rest schematic (CI run of e060c7a) | 1.04 | 1.06 | 1.07 | 1.2 |
| pump_switches, pump_sources and bias extracted | 1.06 | 1.09 | 1.09 | 1.2 |

The row pump:spec:pump_step_ratio in `signoff/pending` must now be removed,
because signoff fails a pending row under which nothing fails.

## Logic and benches

**SAMPLE dropped at clock 1 after reset.** The sequencer's output decode left
the reset state out of SAMPLE. It is now in.

**Count latch race at the end of CONV.** A count that cleared on the edge at
which CONV falls raced the closing latches, so a row that never crossed could
read 0 instead of 255. The bench count now clears one clock after CONV falls.

**Clock never reached the column.** The rig instantiated the kit buffers input
first, while the kit's cells put the output first (X A VDD VSS), so every
driven line sat near 0.5 V. The rig now follows the kit's port order.

**No operating point.** With PRESET and SAMPLE low at the operating point, GP,
GN and VC floated on their capacitors and ngspice found no operating point.
XSPICE digital nodes start at 0, so the bench top now sends PRESET and SAMPLE
inverted and kit inverters drive them, which holds the column in reset at the
operating point, as the sequencer does during reset.

**Benches ran twice and failed.** A `.meas` line makes batch ngspice run the
analysis again after the control section's own run, and the d_cosim instance
can't start a second time ("mismatched XSPICE/co-simulator input counts"). The
same limit ruled out a delay bench that finds the trip in one run and
re-simulates with the overdrive set from it. Every measure now sits in the
control section after the single run, and the delay bench takes its compares
near 2 mV from one record in which the ramp steps 2 mV either side of a rising
centre.

**Runs too slow for CI.** A calibration run took 14 minutes with
`reltol=1e-4` and gear integration, and the benches with count latches timed
out at 30 minutes. `reltol=1e-3` with trapezoidal integration cut the
calibration run to about 4 minutes and its residual offset moved by 0.05 mV
(1.85 mV against 1.9 mV, on the comparator before the charge balance). Keeping
ngspice's trtol at 7 despite the XSPICE bridges (`set xtrtol=7`) was faster
still but changed the trim dither's decisions, so it is not used. The
calibration record was also cut from 540 to 400 clocks, with a trip search
of 0.1 mV a clock that covers -6.6 mV to +7.4 mV.

**CI over its time limit.** With every bench in place, a full CI run was
estimated at 105 to 130 minutes on 8 cores, over the 120-minute limit. The
trip searches (calibration, powerup, uncalibrated, drift) now stop at the first
low clock after CROSSED rises, with ngspice's `stop when`, and start their
ramps closer to the trip; the delay record ends 132 clocks into CONV. A stop at
the crossing itself lost CROSSED's last event from the digital probe dump, so
the measurement found no trip; the stop waits for the low clock. The stop
condition reads the clock node, which must be among the saved vectors, or
ngspice fails with "no such node". `set xtrtol=3` cut a calibration run by a
further fifth but moved its residual offset by 0.1 mV (-0.25 mV against
-0.15 mV, typical sample 0, a search of 0.05 mV a clock); with no reference
run to say which is closer, it is not used.

**CI at its limit again with trtol 2.** The CI run of cb965bd, the first
with the calibration benches at trtol 2 and the model's circuit fault, took
75 min 20 s on 8 cores (511 CPU minutes) and passed. The locked rows took
the first 49 minutes, well packed. The project's rows followed, with range
(three runs of 535 s) starting last at 54 minutes, so the last 9 minutes ran
on three to five cores; then came the planted faults (8.5 minutes, the model
bench at two corners and then the third) and the two block configurations,
one after the other. The project's rows now start longest bench first, and
`make signoff` runs the three configurations at once.

The CI run of 6eeafd2 with both changes passed with the same figures but
took 79 min 36 s (571 CPU minutes). Every run took about 12 % longer than in
the run of cb965bd, the ones in the middle of the run as well as those beside
the two block configurations at its start (calibration 283 s median against
254 s, conversion5 1497 s against 1296 s), so this machine's speed varies by
about that much from run to run and the schedule's gain cannot be read from
these two runs. signoff runs a planted fault's row with two cores (`-j 2`),
so the model bench's three corners run in two waves of about 4.3 minutes at
the end. CI sits at its 75-minute bound with no margin; the next cuts are
CPU: the calibration benches are half of it.

Rerun by hand from the second CI run's folders of the two seeds that failed
at trtol 7 (slow_cold samples 3 and 20, four runs at a time on an otherwise
idle machine), the truncation tolerance reads:

| trtol | sample 3 | sample 20 | CPU |
| --- | --- | --- | --- |
| 2 (CI) | 167, 0.4 mV | 167, 0.4 mV | 286 s, 291 s |
| 3 | 167, 0.2 mV | 167, 0.2 mV | 266 s, 259 s |
| 4 | 167, 0.2 mV | 167, 0.2 mV | 238 s, 250 s |
| 7 | 239, 0.4 mV | no trip found | 221 s, 215 s |

The reltol 1e-5 references read 167 clocks with 0.2 and 0.4 mV, so trtol 3
and 4 agree within one search step on both. trtol 4 would take about 15 % off
the calibration benches, about 40 CPU minutes of CI, but it has not been run
on the other 58 seeds, so the benches stay at trtol 2.

**Time step too small in 3 of 60 calibration runs.** In a CI run with
trapezoidal integration (`reltol=1e-3 xmu=0.4`), typical samples 13 and 17
and slow_cold sample 12 stopped with "Timestep too small" during the descent.
With gear integration at `reltol=1e-3` both typical samples ran through
(about 210 s of CPU against 295 s at `reltol=1e-4`), with residual offsets of
0 and 0.4 mV against 0 and 0.2 mV at `reltol=1e-4`. All benches now use gear.

**Settle at slow_cold and typical.** With trapezoidal integration some
slow_cold samples printed 231 to 239 clocks, and in the CI runs with gear
integration 5 slow_cold and 3 typical samples print 231 to 239: three
decisions around the first row refresh go the same way, so the trip sits one or two trim steps apart between the end of
calibration and the first refresh. Doubling both sampling switches (tau 1.8 ns
against 3.6 ns) left sample 0 at 231 clocks, so incomplete sampling in the
two-clock calibration cycles is not the cause. At `reltol=1e-4` sample 0
settled at 167 clocks but sample 5 then printed 239 (it printed 167 at
`reltol=1e-3`), so solver tolerance is not the cause either. A probe of
sample 0 with gear integration (which settled at 167 there) showed the held
gate difference at each compare: -46.5 uV in every dither and refresh cycle,
and -41.5 uV at the first refresh compare after the 28 sample clocks, a
difference of 5 uV, about a fifth of a trim step. The input network therefore
does not explain a shift of one or two trim steps. Nor does the
comparator's own history: with its gates driven, the block deck
`benches/blocks/comparator_history.sp` found the same trip (1.424 mV, ss,
1.08 V, 0 C) within 0.4 uV for compares every four clocks and for one compare
after 80 idle clocks. In the column, typical sample 2 (gear) shows where it
goes wrong: only the first refresh compare decides against the dither's trip,
as if the trip had moved by more than 0.15 mV of VC (about 36 uV at the
gate), and the next three compares walk VC back. At that compare the held
gate difference is 3.3 uV off the dither compares and the kickback in the
first 50 ps after the clock edge 17 uV off; VC, VBIAS and the comparator's
internal nodes before the edge match the dither compares. The cause is still
open. Two ways out to try next: a first refresh cycle whose pump does not
fire, or calibration cycles that sample as long as the row does.

**Solver settings against a reference.** Every column log says "Reducing
trtol to 1 for xspice 'A' devices". Two calibration decks (typical samples 1
and 2) and a conversion deck with one full-scale row at fast_hot were run at
four settings, all with gear integration, on the column as it stood after
the pump change (schematic, `signoff sim`, CPU time of one run on a loaded
machine):

| Setting | Sample 1 settle, residual | Sample 2 settle, residual | CPU | Full-scale code | CPU |
| --- | --- | --- | --- | --- | --- |
| reltol 1e-5, trtol 1 (reference) | 167, 0 mV | 231, -0.2 mV | 368 s | 253 | 1466 s |
| reltol 1e-3, trtol 1 | 167, 0 mV | 231, -0.2 mV | 117 s | 251 | 413 s |
| reltol 1e-3, `set xtrtol=7` | 231, 0.4 mV | 239, -1.0 mV | 68 s | 253 | 249 s |
| reltol 1e-4, `set xtrtol=7` | 231, -0.2 mV | 167, -0.2 mV | 133 s | 253 | 500 s |

So reltol 1e-3 with trtol 1 agrees with the reference on calibration to the
clock and the search step, and is 2 LSB off on the full-scale row, while
xtrtol 7 at reltol 1e-3 reads the reference's full-scale code at 60 % of the
time and moves the calibration by up to 0.8 mV. The calibration benches keep
reltol 1e-3 with trtol 1, and the conversion benches (conversion5,
conversion3, range, stale, returning) set `xtrtol=7` in their control
sections. The full-scale bench runs at reltol 1e-5 with no XSPICE device.

**Time step too small in the CI run of 0443889.** Calibration slow_cold
sample 10 stopped at 1.18 us and the stale deck at 3.83 us, both with
"Timestep too small" and no node named, on schematic netlists with gear
integration (the stale deck with xtrtol 7). Rerun by hand from the CI's own
run folders, both stopped at the same instant again, also with maxord 2. The
calibration deck ran through with `set xtrtol=2` (0.2 mV, 167 clocks), with
abstol 1e-11 or gmin 1e-11 (0.4 mV, 167 clocks) and with chgtol 1e-15, and
the stale deck with `set xtrtol=3` or abstol 1e-11 (both read 128). None
of these has been run against the reltol 1e-5 reference yet, so CI keeps its
settings and both rows stand in signoff/pending.

**Settle late: the VBIAS line remembered the switches.** Slow_cold samples
11 and 18 settled at 231 clocks in runs at reltol 1e-5 too, so that part of
the settle misses was real. A probe of sample 11 showed VBIAS at the column
0.69 mV above its source at every switch opening of the trim dither, and
1 uV above it at the end of the row's sample window. Each SAMPLE edge draws
or returns the three bias switches' channel charge through the line's
20 kohm, which recovers with a time constant of about 12 ns, so in the
four-clock rhythm of the calibration cycles the line never settles. After
the long window, the four refresh samples opened at +0.40, +0.57, +0.64 and
+0.67 mV. GP and GN move with VBIAS together, but the compensation reference
moves against a VC that does not, so the first refresh compare saw the trip
about 0.3 mV of VBIAS times kc (0.35) away from the dither's, some two and a
half trim steps, and three decisions in a row went the same way. With the
line at 20 ohm both samples settled at 167 clocks. The sequencer now pulses
SAMPLE through the row and idle windows in the refresh cycles' rhythm, two
clocks closed and two open, so the line is in the same state at every refresh
sample as in the dither. Both samples then settled at 167 clocks at
reltol 1e-5.

**Solver settings, second study.** The calibration bench was rerun from the
CI's own run folders (schematic, before the sampling rhythm above) at several
settings. Each cell gives settle clocks and residual offset; CPU is one run
on one thread.

| Sample | reltol 1e-5, trtol 1 | 1e-3, trtol 1 (CI) | 1e-3, trtol 2 | 1e-3, trtol 3 | 1e-3, abstol 1e-11 | 1e-4, trtol 2 | 1e-4, trtol 7 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| slow_cold 3 | 167, 0.2 mV | 231, 0.4 mV | 167, 0.4 mV | stopped | 231, 0.2 mV | 167, 0.2 mV | 167, 0.4 mV |
| slow_cold 10 | 167, 0.2 mV | stopped | 167, 0.2 mV | 167, 0.4 mV | 167, 0.4 mV | 167, 0.2 mV | 167, 0.2 mV |
| slow_cold 11 | 231, 0.2 mV | 231, 0.2 mV | 231, 0.2 mV | 167, 0.2 mV | | 167, 0.2 mV | |
| slow_cold 18 | 231, 0.2 mV | 167, 0.2 mV | 231, 0.2 mV | 231, 0.4 mV | | 167, 0.2 mV | |
| fast_hot 12 | 167, 0.8 mV | 239, 0.6 mV | 167, 1.0 mV | 167, 1.0 mV | 167, 0.6 mV | 167, 0.8 mV | 167, 0.6 mV |
| fast_hot 13 | 167, 0.8 mV | 167, 0.4 mV | stopped | 167, 0.6 mV | | 167, 0.8 mV | 167, 0.8 mV |
| CPU | 370 to 410 s | 119 s | 97 s | 89 s | 115 s | 175 to 185 s | 125 to 153 s |

Every stop was "Timestep too small" about 0.4 ns after a clock edge, at a
compare with a near-zero overdrive: both second-stage outputs sat at 0.68 V
and SET and RST rose together. A probe bridge with hysteresis on DEC and
CROSSED stopped at the same instant, so the bridge is not the cause. Only
reltol 1e-4 ran every case, and it reads the reference's residual offset on
all six. Its settle differs on samples 11 and 18, whose first refresh
decisions lay within a fraction of a trim step of balance (see above); with
the new sampling rhythm both the reference and reltol 1e-4 read 167 clocks
on them. With the new rhythm, fast_hot sample 7 stopped at reltol 1e-3 and
trtol 2 too, and read 167 clocks and 0.8 mV at reltol 1e-5, 0.6 mV at
reltol 1e-4 with trtol 2, and 0.8 mV with trtol 7; slow_cold samples 11 and
18 read 167 clocks and 0.2 mV at reltol 1e-5 and 167 clocks and 0.4 mV at
reltol 1e-4 with trtol 7. The calibration and powerup benches now run at
reltol 1e-4 with ngspice's own trtol of 7 (`option reltol=1e-4` and
`set xtrtol=7` in their control sections), the cheapest setting that ran
every case and read the reference within one search step.
The stale deck, which stopped at trtol 7, read the reference's code (128,
reltol 1e-5, 1497 s) at trtol 3 in 313 s and with abstol 1e-11 in 249 s; it
now runs at trtol 3.

**Solver settings on the extracted netlist.** In the CI run of 8c6b6d5, the
first with the comparator and pump switches extracted in the column, the
calibration bench at reltol 1e-4 and trtol 7 stopped with a time step too
small in slow_cold sample 20 (at 2.86 us, again at a near-balanced compare)
and settled slow_cold sample 3 at 239 clocks. Rerun from the CI's folders at
reltol 1e-5, sample 3 settled at 167 clocks with 0.2 mV and sample 20 ran
through at 167 clocks with 0.4 mV (530 s each), so both are the solver.
Sample 20 also ran through at reltol 1e-4 with trtol 2 (167 clocks, 0.4 mV,
261 s) and trtol 1 (301 s), and sample 3 read 167 clocks and 0.4 mV at
reltol 1e-4 with trtol 2 (275 s). The choice of trtol 7 was made on the schematic
and does not hold on the extracted netlist.

| Extracted, slow_cold | reltol 1e-5, trtol 1 | 1e-4, trtol 7 (CI) | 1e-4, trtol 2 | 1e-4, trtol 1 |
| --- | --- | --- | --- | --- |
| sample 3 | 167, 0.2 mV | 239, 0.4 mV | 167, 0.4 mV | |
| sample 20 | 167, 0.4 mV | stopped | 167, 0.4 mV | 167, 0.4 mV |
| CPU | 530 s | 175 s | 261 to 275 s | 301 s |

The calibration and powerup benches now run at reltol 1e-4 with trtol 2
(`set xtrtol=2`). With it the calibration bench settled all 60 runs at 167
clocks, with residual offsets of 0.2 to 0.4 mV at typical and slow_cold and
-0.2 to 0.4 mV at fast_hot (`signoff sim` of the 20 samples at each corner
on the extracted comparator and pump switches, 240 to 350 s a run on a
loaded machine). The setting costs about 80 s a run more than trtol 7, about
80 CPU minutes over the 60 runs of CI.

**Full scale read 251 at fast_hot.** In the CI run, conversion3 at fast_hot
read 251 for the full-scale level (exactly 0.10 V), 4 LSB early, while
typical and slow_cold read 255. In a full-scale row GP starts CONV near
0.05 V, so the off NMOS sampling switch from VBIAS sees a slightly negative
gate-source voltage. A DC check at ff and 85 C gave 2.4 nA into GP at
GP = 0.05 V and 0.11 nA at 0.15 V for the 0.7 um / 0.3 um switch, 1.2 nA for
L = 1 um and 0.33 nA for two 0.7 um / 0.3 um devices in series. Charge that
pulls GP up makes the comparator trip early. With both switches as stacked
pairs of 1.4 um / 0.3 um devices (same on-resistance, a third of the off
leakage) conversion3 at fast_hot still read 251, so the switch is not the
cause. A DC check of the gate current of one 10 um / 0.3 um PMOS, source and
drain at 1.32 V as in the balance copy while the clock is low, at ff and
85 C, gave 1.44 nA into GP at GP = 0.05 V and 0.36 nA at 0.45 V. The input
device, inverted while the clock is high, sees the same. GN stays at VBIAS,
so in a bright row GP would gain about 1 nA more than GN for the first part
of CONV. But the CI run's conversion3 deck at fast_hot, rerun against a copy of
the kit's models with the gate current switched off (swigate = 0), still
crossed 4 clocks early and read 251, so gate current is not the cause either.
The same deck with trapezoidal integration (`reltol=1e-3 xmu=0.4`) read 252,
so the integration method moves the full-scale code by one LSB but does not
remove the error. At `reltol=1e-4` with gear integration it read 253. The
error shrinks as the solver tightens (4, 3, then 2 LSB early), which points
at charge lost numerically on the floating GP node over the conversion as at
least part of the cause; a tighter run still, or a charge-conserving check of
GP, is the next step. The cause is still open.

The cause was then found in two parts. The swigate copy of the models had
never taken effect, because the kit's .spiceinit sourcepath sent the copy's
nested includes back to the kit. With gate current really off, a deck of the
input network at reltol 1e-5 moved only 0.1 to 0.2 LSB, against 2.5 LSB with
it on, so gate tunnelling into GP is the physical part (see the comparator
section). The rest, about 1.5 LSB, was the solver at trtol 1 (see the solver
settings above).


**Planted logic fault read as an error.** In the CI run of 8c6b6d5 the
fault refresh_one_cycle_short (three refresh cycles) was not counted as
caught: tests/rtl/run.sh exited 1 when the bench counted failed checks, so
signoff took the run as one that gave no value rather than a row that
failed. The sequencer bench now calls it with `--figures`, which prints the
counts and exits 0 unless a bench could not be built or printed no count;
run alone it still exits 1 on a failed check. A patched copy then read 1118
failed checks and the row missed.

**Uncalibrated search too narrow on the extracted comparator.** The
uncalibrated bench searches plus or minus 25 mV. In the CI run of 8c6b6d5,
typical sample 15 found no trip there, and the other 19 samples have a mean
of 6.7 mV. The search now steps 1 mV a clock from 50 mV below, which covers
-49 mV to +59 mV in the same number of clocks. Rerun at typical on the
extracted comparator (`signoff sim` of the uncalibrated bench, 20 samples),
every sample found its trip: -13 mV to +31 mV, sigma 8.97 mV, sample 15 at
the +31 mV end.

**Solver settings for CI time.** CI took 75 to 80 minutes on 8 cores, and
half of its CPU time was the calibration bench. A calibration run was
rerun by hand from its `signoff sim` folder (typical sample 1, extracted
comparator and pump switches, the record as it was with the row at clock
200), five runs at a time, with `rusage` after the transient:

| Setting | Settle, residual | CPU | Time points, accepted and rejected |
| --- | --- | --- | --- |
| reltol 1e-5, trtol 1 (reference) | 167, 0.4 mV | 636 s | 107729, 25042 |
| reltol 1e-4, trtol 2 (CI) | 167, 0.4 mV | 312 s | 44238, 15227 |
| reltol 1e-4, trtol 2, maximum step 2 ns | 167, 0.4 mV | 304 s | 41129, 15077 |
| reltol 1e-4, trtol 4 | 167, 0.4 mV | 266 s | 37005, 11265 |
| reltol 1e-4, trtol 4, clock from a tanh of a sine | 167, 0.4 mV | 266 s | 36251, 14639 |
| reltol 1e-4, trtol 7 | 167, 0.2 mV | 243 s | 32674, 9728 |
| reltol 3e-4, trtol 4 | 167, 0.2 mV | 196 s | 28191, 8375 |

Every clock costs about 100 time points, even an idle one, and most of them
fall in the 0.2 ns after each clock edge, where the clock buffer and the
column logic switch with 5 ps steps. The maximum step and the clock source's
breakpoints barely matter, so the length of a record in clocks sets its cost.
On slow_cold samples 3 and 20, whose reltol 1e-5 runs read 167 clocks with
0.2 and 0.4 mV, reltol 3e-4 with trtol 4 read 167 clocks and 0.2 mV on both
(191 s and 193 s), and reltol 2e-4 with trtol 4 the same (213 s, 217 s).

reltol 3e-4 with trtol 4 then stopped with a time step too small in slow_cold
sample 4 of the 60-run check (at 2.48 us, in the trip search, 15 clocks into
CONV), after 32 runs had read 167 clocks and 0.1 to 0.5 mV. The calibration
and powerup benches now run at reltol 1e-4 with trtol 4, which read the
reference within one search step on the two seeds that stopped or settled
late at trtol 7 (previous note). With the shorter record below, `signoff sim`
of the 60 calibration runs at this setting settled all at 167 clocks with
0.2 to 0.4 mV at typical and slow_cold and -0.2 to 0.4 mV at fast_hot, the
ranges of the CI run of cb965bd at trtol 2, in 229 to 308 s a run (median
261 s) with seven runs and a few short ones at a time. The reach runs read
-0.6 and 1.0 mV at slow_cold and -0.4 and 1.0 mV at fast_hot, and the
powerup runs, with their rows moved to two clocks after READY as well, 0.4,
0.2 and 0.2 mV, all in 167 clocks, as in that CI run. The model bench read
model errors of 0.12, 0.10 and 0.25 mV (typical, slow_cold, fast_hot), the
same as in that run. conversion3 at fast_hot read 255, 128 and 3, range read
255 and 0 at every corner and stale 128, each with the record stopped after
its last crossing.

The records were cut to what their cases need. The calibration bench's row
now starts two clocks after READY instead of at clock 200, and its trip
search starts 2.4 mV below the trip instead of 4 mV. The conversion, range,
stale and delay benches start their first row at the same time, and the
conversion3, range and stale records stop 12 clocks after the last row's
ideal crossing instead of at the end of its CONV window, where the code
reads as at the end of the window once two clocks have passed after CROSSED
rose (`tools/measure.py`). The model bench runs its block decks three at a
time beside its transistor calibration.

The uncalibrated bench now searches 2 mV a clock, which read sigma 9.33 mV
over the 20 samples at trtol 1 against 8.97 mV at 1 mV (the rounding of 20
samples), and runs at trtol 4 instead of the 1 that its probe bridges
force, where the sigma is 9.20 mV (mean 7.8 mV, -12 to +32 mV). At
trtol 4, 17 samples read as at trtol 1 and three one step (2 mV) higher;
reltol 1e-5 runs of those three read 8, 14 and -12 mV, against 10, 16 and
-12 mV at trtol 4 and 8, 14 and -14 mV at trtol 1, so both agree within one
step. A run took 27 to 42 s at trtol 4 against 42 to 58 s. At trtol 7 one
of two samples stopped with a time step too small at a near-balanced
compare. The delay bench stays at trtol 1; its time step is held to 25 ps
(see "Falling decision over 2 ns at slow_cold").

The CI run of a9bafcc with these cuts passed in 61.6 minutes on 8 cores,
with the same figures as the CI run of cb965bd but for the offset before
calibration (sigma 9.20 mV at 2 mV steps). The machine ran every unchanged
run about 20 % slower than in that run (conversion5 1568 s against 1296 s,
drift 1395 s against 1165 s), while a calibration run took 207 s (median of
60) against 254 s. The rows took 54 minutes and the planted faults 7
minutes at the end: signoff runs them last with two cores each, so the
model bench's three corners take two waves of about 3.6 minutes, each set
by its transistor calibration (the longest block run, comparator_trip, takes
117 s of CPU). CI is still above the 60-minute bound on a slow machine. The
next cuts are the 60 calibration runs (208 CPU minutes), conversion3 (44),
conversion5 and drift (26 and 23, one run each, which also bound the run's
length from below) and the fault tail.

**Trapezoidal integration rejected for the calibration bench.** With the
4.5 um balance copies, `method=trap` (reltol 1e-4, trtol 4) took about a
fifth less CPU time than gear (155 against 198 s at typical sample 3, 168
against 212 s at fast_hot sample 2) and settled every fast_hot sample at 167
clocks, but its readings wandered: of the 20 fast_hot samples 9 read as with
gear, 9 one 0.2 mV step away and 2 two steps away. reltol 1e-5 gear runs of
those two read -0.4 and -0.6 mV, against -0.2 and -0.4 mV with gear and
+0.2 and 0.0 mV with trap at reltol 1e-4, so trap missed the reference by
three steps where gear misses by one. At typical sample 3 and slow_cold
sample 5 the reference, gear and trap read 0.0, 0.0 and -0.2 mV, and 0.0 mV
for all three. The bench stays on gear.

**CI above its bound again.** The CI run of 40a3d06 (balance copies at
4.5 um, the model bench's 0.05 mV search) took 76.9 minutes: 71 for the rows
and 6 for the planted faults, whose model bench stopped early (see "Kick
deck undecided with a small CS"). Every unchanged run took about 30 % longer
than in the CI run of a9bafcc (conversion5 2039 s against 1568 s, drift
1792 s against 1395 s, a calibration run 283 s against 207 s median), and
the model bench's transistor calibration took 332 to 368 s of CPU against
215 to 235 s. The CI run of 0e1f785, with the kick deck mended, passed in 84.8
minutes: 75 for the rows and 9 for the faults, whose model bench now runs to
the end in two waves. CI is above both the 75-minute and the 60-minute
bound; the calibration runs (287 s median) and the model bench are where the
time is. The CI run of 8e56c51 took 142.6 minutes (116 for the rows, 26 for
the faults) on a machine that ran unchanged benches 1.4 to 1.6 times slower
(a calibration run 412 s median, conversion5 3293 s), with the delay bench
at 25 ps steps (1344 s a corner against 575 s).

**Identical samples read as no mismatch.** In the CI run of 8e56c51 (the
comparator's wider falling decision path) all 20 calibration samples at
slow_cold read a residual offset of 0.0 mV on the 0.2 mV search and settled
in 167 clocks, so the bench printed the same figures for every sample, and
signoff's spec check ended in ERROR on residual_offset and
calibration_settle: identical samples give no sign that mismatch acts. The
samples do differ (their offsets before calibration span -18 to +36 mV), but
the calibration takes them all within one search step. The calibration bench
now also prints VC where its record stops (`vc_stop_mv`, from the deck's
analog.txt), an analog figure beside the counted ones; `tools/measure.py`
reports a missing or garbled analog.txt as not measured.

**CI past the landing limit: the clock buffer's inner nodes.** The CI run
of 8e56c51 took 142.6 minutes, past the 120 at which a run never lands, and
its calibration runs (412 s median) were 43 % of its CPU time. A 400 ns
copy of its typical sample 1 deck (40 clocks of calibration, reltol 1e-4,
trtol 4, one run at a time, with `rusage`) took 97 s: 5491 time points,
1241 of them rejected, 17583 iterations, 87 % of the time in the device
load. 77 of the 107 accepted points a clock fell in the 250 ps after the
two clock edges. The same copy with the kit sg13g2_buf_4 on the clock
replaced by a ramp from the source took 65 s (3926 points, 592 rejected);
with the control lines' kit cells also replaced by the bridges' own edges,
49 s; with only the control lines replaced, 84 s. The buffer is 4 of about
290 devices; with it gone the points right after the edges thin out, so its
fast inner node, not its share of the devices, sets the cost (inferred from
these counts, not probed). KLU took 774 s against 790 s on the whole deck, and itl4 of 20 or 40
changed no count (the rejections are truncation, not convergence).

The rig's clock is now a ramp of 100 ps edges through 50 ohm, 100 ps after
the rows' time grid (`benches/lib/lines.inc`). The buffer gave the column
10-90 % edges of 57 and 45 ps at typical, 82 and 66 ps at slow_cold and 45
and 36 ps at fast_hot (rising and falling, delay records of the CI run of
8e56c51), so the ramp is its slow_cold edge at every corner and the column's
clock is never sharper than a kit buffer's. The control lines and the count
bus stay on kit cells. `signoff sim` of the calibration bench, 2 samples a
corner on the extracted comparator and pump switches, read 167 clocks in
all six and residuals within one 0.2 mV step of the CI run of 8e56c51
(typical 1: -0.2 against 0.0 mV; fast_hot 1: 0.0 against -0.2 mV; the
others equal), at 565 to 605 s a run with nine runs on eight cores on a
machine that took 790 s of CPU for the old deck alone.

With the ramp clock, conversion5 and range at typical both stopped with a
time step too small at 1.30 us, in the trim dither (CI run of 93ea024;
reltol 1e-3, trtol 7), while conversion3 ran through at all three corners.
The benches whose rows run at reltol 1e-3 (conversion5, conversion3, range,
and stale at trtol 3) now calibrate at the calibration bench's setting,
reltol 1e-4 and trtol 4, which ran every calibration run of the CI runs
through; each run stops 10 ns before the first row, drops the stop and
resumes at its rows' setting. A copy of the stopped deck ran
through 1.30 us this way; over 1.8 to 2.5 us it took 64 time points a
clock with reltol 1e-3 after the pause (trtol still 4) against 114 at
reltol 1e-4 without it, so an option set while the run is paused takes
effect. ngspice prints "Override trtol" again on resume, so trtol follows
`xtrtol` set at the pause.

The CI run of 93ea024 (the ramp clock) took 152.9 minutes: 133 for the rows
and 20 for the planted faults, on a machine that ran the unchanged block
benches 1.7 to 1.8 times slower than in the CI run of 8e56c51, with up to
eight `signoff sim` runs beside it in its first 20 minutes and from its 87th. A calibration run took 486 s
median against 412 s, conversion3 2042 s against 1873 s, drift 3222 s
against 2917 s and delay 1914 s against 1344 s; at the block benches' factor
of 1.7 those are 0.69, 0.64, 0.65 and 0.84 of their old times (the delay
bench's 25 ps steps leave less to the edges). Its three full-scale runs
outlasted their 20-minute time-out (run three at a time on 71f6454 with
nothing beside them, they took 830 to 897 s and read 0.21, 0.03 and
1.38 LSB, as before), so the benches' time-outs are now two to three times
their longest runs there. CI stays above its 60-minute bound on
a machine this slow. The next cut is the control lines' kit cells: on the
400 ns copy they took a further quarter of the run (65 s against 49 s),
but the plan drives every sequencer output through kit buffer cells.

In the same run the offset before calibration read a sigma of 8.2 mV (mean
8.7 mV, -10 to +24 mV) against 12.9 mV: 19 of the 20 samples read a
different offset, as when the extracted netlist's device order changed
before, so with four devices fewer the seeds fall on other devices and the
samples are a new draw.

Dropped: a delay record with breakpoints every 50 ps in the 2.6 ns after
each compare edge (a zero-volt PWL source), in place of the 25 ps maximum
step over the whole run, took 911 s of CPU against more than 1600 s (stopped there), but
its steps reached 26 ps (a step after a breakpoint starts at a tenth of the
gap or less and at most doubles, so up to 8/15 of the gap), and with the
old clock its falling delay at 2 mV, from a fit over the compares near
2 mV, read 1.940 ns against 1.947 ns at 25 ps steps, likely because each
breakpoint drops gear to first order (not checked). The delay bench keeps its 25 ps maximum step.

## Model

**Model and transistors disagree on the history term.** The first cut of the
column model (`tools/column_model.py`, bench model, signoff sim on the
schematic comparator before the latch-source precharge) read residual
offsets of 1.63, 1.12 and 2.65 mV for the nominal column at typical,
slow_cold and fast_hot, where the transistor calibration of the same column
read 0.4 mV at each. Most of the model's figure is its history term: the
block deck `benches/model/comparator_trip.sp` finds the trip of the eighth
compare on consecutive clocks 1.1 to 2.5 mV (column-referred) past the trip
of one compare after a sample. With that term at zero the model reads
-0.10, +0.03 and +0.12 mV. Driving the comparator clock from the column
logic instead of a kit buffer gave the same term (3.44 against 5.18 mV at
typical). The deck holds one level on all eight compares, while the column's
trip search rises through the trip, and the precharge of the latch sources
(see the Layout section) came after these runs, so both are to be checked
first.

The deck now finds the crossing compare as a conversion makes it: seven
compares on consecutive clocks at a level 5 mV lower, which decide low, then
the eighth at the search level. That alone cut the slow_cold term from 2.37
to 1.04 mV. The rest came from the deck's VC source: through 100 kohm the
kick that each compare leaves on VC decayed between compares, where the
column's hold floats. Through 10 Mohm (tau 10 us) the term reads 0.24 mV at
slow_cold, as `benches/blocks/comparator_trips.sp` does with its floating
hold (0.25 mV), and 0.21 mV with 1 Gohm. With the comparator and pump
switches extracted, `signoff sim` of the model bench then read model errors
of 0.12, 0.10 and 0.25 mV at typical, slow_cold and fast_hot (history terms
0.36, 0.24 and 0.51 mV; transistor residuals 0.4, 0.2 and 0.2 mV), so
model_agreement is met. The D7 row reads 1.22, 0.90 and 1.76 mV and misses at
fast_hot, where the decision noise (1.27 mV at the column) is five times the
trim step. Run on the same block figures, the model reads 1.65 mV with the
trim steps halved, 2.14 mV with them quartered (the dither has too few
cycles to converge), 1.41 mV with 0.7 times the noise and 1.35 mV with no
history term.

**Decision noise estimate.** The comparator's .noise, integrated from the
row rate to half the inverse of the time the first stage takes to bring DIP
halfway, gives 0.55 mV at the gate at typical (1.16 mV at the column), about
twice the plan's 0.3 mV. It is an estimate: ngspice has no periodic noise
analysis and its devices are silent in transient.

**The tail of the array at fast_hot (D7).** The 99.9th percentile of one
array draw moves by about 0.1 mV from one draw of the offsets and the noise
to the next, so the model's what-ifs were also read as the mean of ten
draws (seeds 100 to 109), on the block runs of a `signoff sim` of the model
bench at fast_hot (the same figures as the CI run of a9bafcc). The design as
it stands reads 1.67 mV (1.57 to 1.81) on that mean, against 1.76 mV for
the model bench's own draw. With the crossing compare's history term (0.51
mV) at zero it reads 1.23 mV, at half 1.41 mV; with a majority of three
compares deciding each trim and refresh cycle 1.43 mV, of five 1.37 mV; with
both a majority of three and half the history 1.19 mV. The history term is
the larger share and the same in every column, so a calibration compare
that sees the conversion's compare rhythm is the first circuit change to
try, and a vote the second. These were model runs. The circuit change that
followed made the crossing compare's history vanish rather than the
calibration compare see it: the balance copies went from 2.5 to 4.5 um (see
the Comparator section), after which D7 reads 1.03, 0.78 and 1.33 mV at
typical, slow_cold and fast_hot (table in the next paragraph but one).

**The crossing compare against VC.** The model's history term is taken at
VC = 0.45 V only. A copy of `benches/model/comparator_trip.sp` with its
pattern 2 (the eighth of eight compares on consecutive clocks, after seven
that see the level 5 mV lower) run at the five VCs of pattern 1 from 0.35 to
0.55 V, on the extracted comparator of a `signoff sim` of the model bench
(nominal devices, one run at each corner), read these column-referred trips:

| VC | typical, one compare / crossing compare | slow_cold | fast_hot |
| --- | --- | --- | --- |
| 0.35 V | 106.18 / 110.37 mV | 146.17 / 152.35 mV | 87.92 / 91.26 mV |
| 0.40 V | 48.64 / 50.67 mV | 56.51 / 58.98 mV | 43.06 / 44.89 mV |
| 0.45 V | 4.04 / 4.40 mV | 3.15 / 3.39 mV | 4.41 / 4.93 mV |
| 0.50 V | -30.40 / -31.33 mV | -30.59 / -31.81 mV | -28.59 / -29.20 mV |
| 0.55 V | -56.40 / -58.31 mV | -50.99 / -53.08 mV | -56.34 / -57.93 mV |

The crossing compare's trip is 3 to 4.4 % larger than the single compare's
at every VC away from VBIAS, at every corner (2.1 to 2.8 % at fast_hot above
VBIAS). The share does not depend on the sign of VC - VBIAS, so it scales
the whole trip.

**The share is the input step's settling, not the compare rhythm.** More
copies of that deck at typical, VC 0.35 V (extracted comparator with the
balance copies at 2.5 um), moved one thing at a time:

| Case | trip |
| --- | --- |
| one compare 4.5 ns after the step (pattern 1) | 106.18 mV |
| one compare 74.5 ns after the step, none before it | 110.07 mV |
| one compare 10 ns after the step, SAMPLE 15 ns before it | 108.74 mV |
| one compare 4.5 ns after the step, SAMPLE 25 ns before it | 106.06 mV |
| eighth of eight compares, seven at 5 mV below (pattern 2) | 110.37 mV |
| the same, seven at 20 mV below | 109.89 mV |
| the same, seven at 20 mV above, deciding high | 112.76 mV |
| one compare 4.5 ns after the step, column line 100 ohm | 109.60 mV |
| one compare 74.5 ns after the step, column line 100 ohm | 110.09 mV |

A lone compare long after the step trips where the crossing compare does, so
the 4 % is the time from the step to the compare. A 100 mV ramp-line step
with the comparator idle shows why: GP moves by 0.4833 of the ramp 4.5 ns
after the step and by 0.4675 once settled, because the step also kicks the
column line through CS, and that line (5 kohm, 1 pF) gives the charge back
with a time constant of about 5.8 ns. With the column line at 100 ohm the
share falls to 0.4 %.

The calibration bench injects its offset as exactly such a step, on the ramp
line each time SAMPLE falls, so its calibration compares see 1.034 times the
injected offset and its conversion sees it once. That gives the residual of
about 3 % of the injected offset that the reach runs read (-0.6 and +1.0 mV
at -30 and +30 mV at slow_cold). A column's own offset is a threshold
difference that every compare sees alike. The 20 typical samples of the CI
run of a9bafcc read -12 to +32 mV before calibration and 0.2 to 0.4 mV after
it, sample 15 (+32 mV before) 0.2 mV, where 3 % would leave about 1.2 mV.
The reach rows at -50 and +50 mV therefore need an injected offset that
every compare sees alike, before their figures can tell a limit of the
circuit. The reach deck is unchanged so far.

**History taken where the columns sit, and read finely.** Pattern 2 of
`comparator_trip.sp` stepped the level up by 5 mV on the clock before the
crossing compare, so its trip carried part of that step's settling (above)
as well as the kick of the compares before it, and it was taken at
VC = 0.45 V, where a lone compare trips 4 to 6 mV away from balance. With the
balance copies at 4.5 um, copies of the deck at fast_hot and VC 0.45 V read
the crossing compare's history as 0.11 mV with the seven compares before it
0.2 mV lower, 0.06 mV at 2 mV lower, -0.02 mV at 5 mV and -0.17 mV at 10 mV
lower, about 3 % of the last step. The deck now first finds the VC at which
a lone compare after a sample balances with both inputs still (bisection of
VC, 14 steps), and there finds the crossing compare of a trip search whose
ramp rises 0.05 mV a clock, so that its trip is the history itself:

| | typical | slow_cold | fast_hot |
| --- | --- | --- | --- |
| VC where a lone compare balances | 457.76 mV | 455.59 mV | 459.26 mV |
| crossing compare's trip there (history) | 0.018 mV | 0.011 mV | 0.016 mV |
| old pattern 2 less pattern 1 at 0.45 V | 0.074 mV | 0.024 mV | 0.097 mV |

The first version of the new deck read 0.25 to 0.34 mV. Its decision was
measured at the exact stop time of each transient, where ngspice reports
`out of interval`, so the vector was missing and the bisection went one way
every time. Decisions are now read 0.5 ns before the stop, as pattern 1
reads them. The deck takes about 158 s of CPU time against 117 s before.

The model bench's transistor calibration now searches its trip at 0.05 mV a
clock (from 2.4 mV below, 160 clocks of CONV), against 0.2 mV in the
calibration bench. On the same runs (`signoff sim` of the model bench, 4.5
um copies) the 0.2 mV search read 0.0, 0.0 and -0.4 mV at typical,
slow_cold and fast_hot, and the 0.05 mV search reads 0.05, -0.10 and -0.30
mV. A reltol 1e-5, trtol 1 run of the fast_hot calibration read -0.4 mV on
the 0.2 mV search, as the CI settings do.

| `signoff sim` of the model bench | typical | slow_cold | fast_hot |
| --- | --- | --- | --- |
| model residual | -0.031 mV | -0.054 mV | 0.125 mV |
| transistor residual (0.05 mV search) | 0.05 mV | -0.10 mV | -0.30 mV |
| model_error_mv (at most 0.5) | 0.081 | 0.046 | 0.425 |
| decision_noise_offset, D7 (at most 1.5 mV) | 1.03 mV | 0.78 mV | 1.33 mV |
| fpn_sigma | 0.098 LSB | 0.079 LSB | 0.124 LSB |
| transistor calibration, CPU | 267 s | 278 s | 308 s |

At fast_hot the model is still 0.43 mV above the transistors, which is most
of the 0.5 mV allowed. Part of it is where the dither stops: the column's
last refresh leaves VC at 460.54 mV, inside its dither of 460.33 to 460.59
mV, and the model's at 459.72 mV. The rest is not found yet. The block deck
puts the balance point of a lone compare at 459.26 mV, about 1.2 mV of VC
(0.8 mV at the column) below the column's, and its crossing compare at VC
460.5 mV trips at -0.87 mV where the column reads -0.30 mV, so the column's
crossing compare sits about 0.3 mV lower, against its own calibration
compare, than the deck's does. Moving the column's trip search changed its
reading by at most one 0.2 mV step (-0.2 to -0.4 mV: search level 1.2 and
4.8 mV, the column's step 12 clocks later, a 0.1 mV search, ramp and column
lines at 100 ohm), so neither the column line nor the search makes it.

**Array effects that a bench column cannot show.** Every column bench hangs
one column on its own share of each shared line (20 kohm of a 20 ohm VBIAS
driver and 1 kohm of a 1 ohm ramp driver, for 1000 columns). That gives the
array's load as long as every column does the same thing, but in a
conversion the columns that cross at one clock kick the ramp and VBIAS lines
differently from those that do not, and a column that crosses a clock later
sees what is left of that kick. The block deck `benches/model/array_kick.sp`
measures it with the sampler and comparator at the corner. Two columns sit
on their own shares of the same drivers, one with its column stepped 30 mV
up after the sample and one 30 mV down, so that one decides high and the
other low, and both compare on every clock. The difference of their lines
at the next compare is the kick of one deciding column, high less low. A
third column, not clocked, gets a 10 mV step on its VBIAS share after its
sample, which gives its pickup through the open switches on GP - GN and on
the compensation reference. Each column's share carries the
array's mean kick, so a share s of the array deciding high moves the whole
line by s times that kick. The model (`kick_error`) refers this to the input
of a column that compares one clock later. The ramp's kick has died out in
its 1 ns time constant by then. Most of what is left follows the input level
rather than the decision (at typical, 0.09, 0.21 and 0.33 uV at the next
compare for steps of 10, 30 and 50 mV, in runs of the deck by hand), so the
ramp figure is an upper bound for columns that cross one LSB apart. VBIAS
does carry a decision-dependent kick, 0.1 mV at the next compare and half of
that a clock later whatever the step, but with its switches open a column
picks up only about 0.1 % of it. So half of the array crossing one clock
earlier moves a later column by well under 1 uV, far below an LSB.

**Reset released before the bias lines are up.** The block deck
`benches/model/bias_settling.sp` is the bias_startup bench with every pump
leg drawing into a drain at its operating level (bias_startup holds the
trim legs at zero drain voltage and reads the fine leg only). It prints each
leg's current as a fraction of its value at 3 ms, at 15 times from 20 us to
3 ms after the start of a 1 us supply ramp. The model scales every up and
down step of a calibration by its leg's fraction at the time of that cycle,
for rst_n released a given time after the supply. The up currents (VBP)
arrive first and the down currents (VBN) much later, so an early release
runs the descent with full up steps and weak down steps, and VC ends tens of
mV off. At the datasheet's 1.5 ms the residual is within 0.03 mV of the
settled one at every corner.

**Refresh with a moving input.** The model calibrates the nominal column,
runs still idle refreshes until its dither repeats, then one idle refresh
whose input moves by dv (column-referred) between each sample and its
compare, then still refreshes until the trip is back within one trim step.
Each of the four trim decisions follows the input, so one refresh moves the
trip by at most four trim steps whatever dv is, and 1 LSB already reaches
that. The next row's own refresh, with the input still in its sample
window, brings it back.

Figures from `signoff sim signoff/snipslope.toml model` at each corner (model,
fed by block runs on the extracted comparator and the schematic sampler,
pump and bias), on the uncommitted working tree after cf09edd as it stood
when this note was written:

| Figure | typical | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Ramp kick of one deciding column, peak (ramp_kick_peak_mv) | -180 uV | -155 uV | -150 uV |
| Ramp kick at the next compare (ramp_kick_next_uv) | 0.21 uV | 0.22 uV | 0.24 uV |
| VBIAS kick of one deciding column, peak (vbias_kick_peak_uv) | 155 uV | 125 uV | 190 uV |
| VBIAS kick at the next compare (vbias_kick_next_uv) | 99 uV | 91 uV | 110 uV |
| Pickup of VBIAS on GP - GN, switches open (vbias_to_gates) | 0.11 % | 0.08 % | 0.14 % |
| Pickup of VBIAS on the compensation reference (vbias_to_vref) | 0.019 % | 0.017 % | 0.017 % |
| Error of a column one clock after half the array crossed (kick_error_half_array_uv) | 0.21 uV (7e-5 LSB) | 0.18 uV (6e-5 LSB) | 0.28 uV (9e-5 LSB) |
| Fine up and down current at 1.5 ms (release_1500us_fine_up_fraction, _down_) | 1.000, 1.000 | 1.000, 0.9995 | 1.000, 1.000 |
| Nominal residual, settled bias (model_residual_mv) | 0.28 mV | 0.30 mV | 0.45 mV |
| Nominal residual, release at 1.5 ms (release_1500us_residual_mv) | 0.28 mV | 0.28 mV | 0.45 mV |
| 99.9th percentile, settled and release at 1.5 ms | 1.22, 1.22 mV | 0.90, 0.87 mV | 1.76, 1.76 mV |
| Fine up and down current at 0.2 ms | 0.997, 0.117 | 0.937, 0.001 | 1.000, 0.504 |
| Nominal residual, release at 0.2 ms (release_200us_residual_mv) | -42.9 mV | -33.1 mV | -22.6 mV |
| 99.9th percentile, release at 0.2 ms (release_200us_residual_p999_mv) | 48.9 mV | 37.4 mV | 29.1 mV |
| Trip shift after one refresh with the input moving 1 LSB or 10 LSB (refresh_moving_1lsb_shift_mv) | 0.47 mV | 0.30 mV | 0.40 mV |
| Next row after its own refresh (refresh_moving_1lsb_next_row_mv) | 0.00 mV | -0.02 mV | 0.15 mV |
| Still refreshes to come back within one trim step | 1 | 1 | 1 |
| CPU of array_kick, bias_settling | 12 s, 0.7 s | 12 s, 0.6 s | 12 s, 0.6 s |

These runs were made while `benches/model/comparator_trip.sp` was being
revised, so their history term, nominal residual and 99.9th percentile are
not those of the final deck (see above for those).

**Crossing drift of the held gates.** The full-scale row misses by gate
leakage into GP while it sits low (see the Corners section), and the model
had no such term, so its transfer was straight. The block run
`benches/model/gate_leakage.sp` holds GP at twelve levels from 50 to 450 mV
and GN at VBIAS, with SAMPLE low, and reads both gates' currents at an
operating point with the comparator clock low and high (the conversion spends
half its time in each), and the gates' capacitance with the lines held, from
an AC current at 1 MHz. At fast_hot GP takes 1.32 nA at 50 mV and 109 pA at
VBIAS, where GN takes the same 109 pA, on 294 fF. The model integrates
d(GP - GN)/dt from the row's last sample, over the clock before the column
moves, the 17 clocks at the signal before CONV and the ramp's rise to the
crossing. An operating point keeps none of a transient's charge error and
takes 2 s. On the first runs (typical and fast_hot block figures by hand) it
gives 0.16 and 1.28 LSB early for a full-scale row, where the fullscale bench
at reltol 1e-5 reads 0.16 and 1.09 LSB; the model has only the leakage, and
linear interpolation over the steep low end reads high. The model now prints
`fullscale_drift_lsb`, `midspan_drift_lsb` and the INL and DNL of its
transfer (code transitions with the drift and the hold's droop).

The same deck with GP's sampling switch left out (fast_hot, by hand) reads
470 pA into GP at 50 mV instead of 1323 pA, so the switch's subthreshold
current from VBIAS, with 0.4 V across it and its gate at 0 V, is about two
thirds of the leakage at the bottom of a bright row, and the model's
full-scale drift falls from 1.28 to 0.94 LSB without it. The rest is gate
tunnelling of the input device and its balance copy. A longer switch would
leak less but raises its threshold and slows GP's settling (3.6 ns against
the 4.5 ns budget at slow_cold today). No change has been tried.

**Block runs judged by the bench's own terms.** The bench used to search
every ngspice log for error messages. It now fails a block run on ngspice's
exit status and on any figure that the deck must print
(`column_model.BLOCK_FIGURES`) being absent or not a number, and fails the
transistor calibration on its exit status and on its measurement. Note that
an error inside a .control section leaves the exit status at 0 (an
undefined vector prints `x = ` and ngspice carries on), so a deck must turn
its own failures into a missing or garbled figure. array_kick prints a word
in place of its figures when the transient stopped early or either column
decided the wrong way (checked with the two columns' steps swapped), and
bias_settling does the same for a stopped transient.

**Kick deck undecided with a small CS.** With the columns stepped 10 mV, a
copy of the typical netlist with CS at a quarter of its size (as a planted
fault draws it) left the high column deciding low, because the step reached
GP through a divider of about 0.18 and no longer cleared the comparator's
systematic trip. The deck printed `ramp_kick_next_uv = undecided` and the
bench would have stopped before the model. The steps are now 30 mV, with
which the same copy decides as intended. With the balance copies at 4.5 um the same happened
again at 30 mV: in the CI run of 40a3d06 the planted fault's model bench
stopped at every corner on `ramp_kick_next_uv = undecided`, so the fault
gave no figure rather than a failing one, and signoff failed its faults
check. With the fault's typical netlist the columns decide at 100 mV, and
the steps are now 100 mV. The nominal kick figure grows with them
(ramp_kick_next -0.88 uV at typical against -0.25 uV), still an upper
bound. The model's error of a column one clock after half the array crossed
reads -0.33, -0.46 and -0.19 uV at typical, slow_cold and fast_hot (CI run of
0e1f785, 1.5e-4 LSB or less), against -0.02, -0.07 and 0.06 uV at 30 mV (CI
run of 40a3d06).

**Peak kick read as a garbled figure.** The first array_kick deck took its
peaks with `meas tran ... max`, which logs `ramp_top = 2.47e-05 at=
7.55e-08`, and the figure reader rejected the line as not a number. The
peaks are now taken with vecmax and vecmin of a windowed vector, and every
remaining meas is a find at a set time.

**Leakage read as a negative current.** The first slow_cold run of the bench
stopped at the model's range check on the settled fractions. At 20 us the
fine up current read -5.4e-5 of its final value, a few pA of leakage while
VBP is still near VDD. The check now accepts down to -0.01, and the model
floors each fraction at zero, since leakage never turns a step around.

## Corners

**Crossing corners.** `make crossings` runs each block's shortest bench at
ss and 0 C with 1.32 V, at ff and 85 C with 1.08 V, and with the passives at
the opposite corner to the transistors. One run, made before the latch-source
precharge and the sampling rhythm (`doc/corner_crossings.md`), met every row
but the full-scale row at ff, 85 C, 1.32 V with wcs passives, 1.057 LSB
against 1, from the same gate current as at fast_hot (Comparator section).
