Design review
=============

The plan was reviewed before design work by reading and hand calculation,
with concrete failing cases worked through it. Each finding below was taken
into the plan. The last column names the test or run that covers it and
what that run has shown so far. "pending" means the run exists only as a
row in ``signoff/pending`` or has not been built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The last refresh decision is held through SAMPLE and settling, so a
       mid-scale pixel (code 128) reads 0 when CROSSED sets on the first
       CONV clock.
     - serious
     - column_logic clears DEC while SAMPLE is high, and CMP_EN is high on
       the last two settle clocks, so DEC holds a fresh decision when CONV
       rises. A trip search that trips on its first clock prints nothing.
     - Sequencer bench checks CMP_EN before every rise of CONV. Bench
       ``stale`` (typical): column nudged 2 mV between the last refresh
       sample and its compare, mid-span must read 128 plus or minus 1.
       Schematic run at typical: DEC held the stale "crossed" (1.2 V)
       before the settle compares and the row read 127 (CI run of
       40f9f27, gear integration; 128 with trapezoidal integration). In
       the CI run of 0443889 the deck stopped with a time step too small
       at 3.83 us. It now runs at trtol 3, which reads the reltol 1e-5
       run's code, and reads 128 on the extracted comparator (CI runs of
       8c6b6d5 and cb965bd).
   * - D2
     - Refresh ran while the ramp and column were still returning, moving
       VC 1.2 mV per bright row, with a 13 ns switch time constant.
     - serious
     - A row samples for 28 clocks before its four refresh cycles. The
       switches are sized for a time constant under 4.5 ns at slow_cold.
     - Bench ``returning`` (typical, ``make review``, outside CI for its
       length): column and ramp through 30 ns RC, alternating full-scale
       and dark rows, then a trip search. Schematic run at typical
       (``make review``): VC moved 0.13 mV over the four rows (0.45408 V
       to 0.45395 V), the rows read 255, 2, 255 and 2 (at most 0.4 LSB
       off), and the trip search after them found 0.25 mV of offset. Switch time
       constant 3.6 ns (schematic, ss, 1.08 V, 0 C).
   * - D3
     - The 8-bit count wrapped in the 8 over-range clocks, so full scale
       read 0 and an uncrossed row read 7.
     - serious
     - The bench count holds at 255 from clock 255 until CONV falls.
     - conversion3 has its top level at exactly 0.10 V (must read 255).
       Bench ``range`` at every corner: a row past full scale reads 255,
       then a row 10 mV above the reset level reads 0. In the CI run of
       cb965bd (extracted comparator and pump switches) conversion3 read
       255, 128 and 3 at every corner, and range read 255 and then 0 at
       every corner. The full-scale row's error before rounding (bench
       ``fullscale``, reltol 1e-5) is 0.16, 0.02 and 1.09 LSB, so row
       fullscale_error is pending at fast_hot.
   * - D4
     - A one-clock reset left VC at 0.34 V and GN behind GP, so READY rose
       with 10 mV of offset, or the first descent step went the wrong way.
     - serious
     - PRESET and SAMPLE are held through reset and for 16 clocks after
       rst_n rises.
     - Sequencer bench checks the widths after a one-clock reset. Bench
       ``powerup`` (typical and slow_cold): .ic VC = 0, GP = 0.45 V,
       GN = 0 and a one-clock reset; bench ``powerup_mid`` (slow_cold):
       the same with a second one-clock reset in the middle of the
       descent. CI run of cb965bd (extracted): 167 clocks with 0.4 mV at
       typical and 0.2 mV at slow_cold, and 167 clocks from the second
       release and 0.2 mV for the reset in mid-descent.
   * - D5
     - settle_clocks could not exceed about 123, so a loop still walking
       passed.
     - serious
     - settle_clocks is the later of READY and the first decision after
       which no three decisions in a row go the same way, and the first row
       starts at clock 200.
     - ``tools/measure.py`` and its tests. The planted fault that halves
       the coarse leg is not built; the circuit fault in place copies the
       fine leg into the trim up mirror and fails row pump_step_ratio.
       In the CI run of cb965bd (extracted, calibration at reltol 1e-4
       with trtol 2) all 60 runs settled at 167 clocks. At trtol 7 one run
       settled at 239 and one stopped with a time step too small, both the
       solver's (``doc/design_notes.md``).
   * - D6
     - Calibration reach at slow_cold was about 3 sigma.
     - serious
     - rppd bias resistor, a 128 step ahead of the descent, kc near 0.25
       (0.35 at VBIAS once the input pair was halved).
     - Bench ``reach`` (rows reach_offset and reach_settle): 30 mV of
       column offset injected either way at slow_cold and fast_hot (4.5
       sigma of the 6.65 mV measured before calibration). CI run of
       cb965bd (extracted): residual -0.6 and 1.0 mV at slow_cold, -0.4
       and 1.0 mV at fast_hot, 167 clocks in all four.
   * - D7
     - At fast_hot the fine step was close to the decision noise.
     - serious
     - Trim leg (IP/4) for the final dither and the row refresh; decision
       noise in the model.
     - Pump block deck prints the trim steps. Row decision_noise_offset
       (bench ``model``): the model's 99.9th percentile of residual offset
       over 1000 columns, decision noise from .noise included, at most
       1.5 mV. CI run of cb965bd (model on the extracted comparator and
       pump switches): 1.22, 0.90 and 1.76 mV at typical, slow_cold and
       fast_hot, missed at fast_hot, where the crossing compare's history
       added 0.51 mV to every column. With the comparator's balance copies
       at 4.5 um, so that the crossing compare trips where a calibration
       compare does, CI run of 0e1f785: 1.03, 0.78 and 1.33 mV, met, with
       the model agreeing with a 0.05 mV transistor trip search within
       0.08, 0.05 and 0.42 mV.
   * - D8
     - CI time was about twice the aim.
     - serious
     - Short records, a typical-only uncalibrated bench, cheap rows in the
       analog configurations.
     - CPU time of every bench is recorded in ``doc/datasheet.md``. CI run
       of a9bafcc: 61.6 minutes on 8 cores, with the records cut to their
       cases and the calibration benches at trtol 4. CI run of 0e1f785:
       84.8 minutes (75 for the rows, 9 for the faults), on a machine that
       ran unchanged benches about 30 % slower, with the model bench's finer
       trip search. CI run of 93ea024, the clock as a ramp instead of
       through a kit buffer: 152.9 minutes on a machine 1.7 to 1.8 times
       slower than that of 8e56c51 (142.6 minutes), failed on four rows
       mended after it. Above the bound.
   * - D9
     - Clock-to-output at slow_cold had no margin with VBIAS at 0.50 V.
     - serious
     - VBIAS = 0.45 V, a wide and short input pair, a stage budget of
       1.4 ns.
     - Bench ``delay`` reads its compares at 25 ps steps (row
       delay_compare_step) and prints the first-stage time. CI run of
       93ea024 (extracted, falling decision path widened): 1.95 ns at
       slow_cold, first stage 0.89 ns.
   * - D10
     - The drift budget used the wrong capacitance and interval.
     - minor
     - 20 pA at bcs over the bench's interval.
     - Row offset_drift at fast_hot.
   * - D11
     - Switch leakage on VC was stated in fA.
     - minor
     - The plan says pA.
     - Row offset_drift; the pump block deck prints the hold leakage.

Second review
-------------

These cases were found by reading the plan after the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - After a row that read 255, a dark pixel (S = 0 or slightly
       negative) has DEC already "crossed" when CONV rises, so LATCH_EN is
       a glitch and Q keeps 255.
     - serious
     - CROSSED is armed by a latch that passes CONV only while CLK is high,
       so it cannot set before the first compare of CONV. The count is 0
       from the rise of CONV until the first falling edge after it, so the
       latches always load 0 first.
     - Bench ``range`` (row ``range_codes``, typical; slow_cold and
       fast_hot come with the corners): a row 50 mV past full scale, then a
       row at the reset level, then exactly full scale, then a row 10 mV
       above the reset level. Schematic run at typical: 255, 0, 255, 0.
   * - R2
     - Rows may pause for milliseconds after READY. At fast_hot, 20 pA on
       0.9 pF moves VC 22 mV in 1 ms, about 12 mV at the column.
     - serious
     - The sequencer runs an idle refresh (28 sample clocks and four trim
       cycles) whenever 2000 clocks pass without a refresh.
     - Sequencer bench checks the idle refresh. Bench ``pause``
       (``make review``, fast_hot, outside CI for its 20 minutes): a
       trip search, a pause of 2300 clocks with one idle refresh, and a
       second trip search. Extracted comparator and pump switches (the
       row's last run in CI, of 8c6b6d5, 1296 s): 0.35 mV before the pause
       and 0.45 mV after it, one idle refresh. Schematic runs (signoff
       sim): 0.20 and 0.70 mV after the pause for two mismatch samples,
       and VC drifted 0.43 mV in the 2000 clocks before the idle refresh,
       which brought it back.
   * - R3
     - The halving search has no redundancy, so a 5 % up/down pump
       mismatch leaves about 2 mV at the column.
     - serious
     - The 16 and 8 descent steps are repeated once each (24 more fine
       steps of reach, 9 more clocks, READY at 167 clocks).
     - Sequencer bench checks READY at 167. Bench ``pump_steps`` prints
       the up and down steps of each leg; the mismatch term in the model
       is pending.

Review of the design as built
-----------------------------

These cases were found by reading the landed netlists, RTL, benches and
notes after the first column landed. Figures are from schematic runs with
``signoff sim`` unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4
     - The compensation pair's reference gate sat on the shared VBIAS line,
       so 1000 columns kicked it together at every compare. With the bias
       source at one column's share of a 20 ohm driver (20 kohm) the
       residual offset of typical sample 1 went from -0.2 to -1.4 mV.
     - serious
     - The reference gate holds its own 300 fF capacitor, sampled from
       VBIAS with the input switches. The pump's idle current goes to the
       rails, and its cascode gates take their on level from a line of
       their own (VCAS). Every column bench now runs VBIAS and VCAS at
       20 kohm. A 2-clock calibration sample then ends on a line still
       recovering from the switches' turn-on, which a row's 28-clock window
       does not, so the first refresh compare saw another trip (typical
       sample 2 settled at 231 clocks, also at reltol 1e-5; 167 with a
       500 ohm source or 2.4 pF of decoupling). The line sits 0.69 mV
       high at every switch opening of the dither and settles fully in a
       held window, so the row and idle windows now pulse SAMPLE in the
       refresh cycles' rhythm, and the line is in the same state at every
       refresh sample.
     - Every column bench at 20 kohm. With the pulsed window the two
       slow_cold samples that settled at 231 clocks at reltol 1e-5 settle
       at 167, and a schematic run of 20 slow_cold samples settled at 167
       in all (signoff sim). CI runs of cb965bd (extracted, trtol 2) and
       a9bafcc (trtol 4): all 60 runs at 167 clocks with at most 0.4 mV. In the model (block run
       array_kick), half the array deciding one clock before a column moves
       that column by 0.18 to 0.28 uV through the shared ramp and VBIAS.
   * - R5
     - Trim up and down steps differed by 1.3 to 1.6 times away from
       VBIAS, because each pulse left the leg node's charge on VC.
     - serious
     - Each leg is steered by two equal cascodes, to VC and to a rail,
       whose gates swap between VCAS and off, so no node swings between VC
       and another level.
     - Row ``pump_step_ratio`` (bench ``pump_steps``, fine and trim up
       against down with VC at 0.35, 0.45 and 0.55 V, at most 1.2):
       1.04, 1.06 and 1.07 at typical, slow_cold and fast_hot in the
       column configuration with the drawn switch block extracted, and
       1.06, 1.09 and 1.09 in ``signoff/pump.toml`` with the switches,
       sources and bias all extracted (SIGNOFF PASS, CI run of cb965bd).
       Planted fault ``trim_up_as_fine`` must fail it, and does.
   * - R6
     - Under 1000 columns of mirror gates the bias lines take about a
       millisecond to come up, so a calibration started early runs with
       the pump currents still off.
     - serious
     - The datasheet states a minimum of 1.5 ms from supply to the
       release of rst_n.
     - Row ``bias_startup`` (bench ``bias_startup``, fine up and down
       currents within 1 % of final after a 1 us supply ramp, at most
       1500 us): 0.83 ms at typical, 1.08 ms at slow_cold, 0.65 ms at
       fast_hot (CI run of cb965bd, schematic bias block). In the model
       (block run bias_settling), a column released at 1.5 ms calibrates
       as with settled currents, and one released at 0.2 ms ends 43, 33
       and 23 mV off at typical, slow_cold and fast_hot.
   * - R7
     - Rows sent at the 324-clock pitch lost every second start.
     - serious
     - A row_start on the last CONV clock starts the next row at once.
     - Sequencer bench: six rows at 324 clocks give six conversions of
       264 clocks, and rows at 323 clocks give three, as documented. The
       bench also checks the sample pulses of each row window. Planted
       fault ``refresh_one_cycle_short`` (the refresh ends after three
       cycles) must fail it; a local run on the patched copy read 1118
       failed checks.
   * - R10
     - codes_corners' top level is full scale, clamped to 255, so an early
       crossing there passes.
     - serious
     - Pending: the leakage into GP.
     - Just inside full scale, fast_hot reads more than 1 LSB low; missed
       (signoff/pending).
