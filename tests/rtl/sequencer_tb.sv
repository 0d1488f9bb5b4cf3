`timescale 1ns / 1ps

// Self-checking testbench for the sequencer against a painted schedule
module sequencer_tb;

  // Bench copy of the schedule
  localparam int RESET_CLOCKS = 16;
  int descent[10] = '{128, 64, 32, 16, 16, 8, 8, 4, 2, 1};
  localparam int FINE_DITHER = 4;
  localparam int TRIM_DITHER = 16;
  localparam int READY_CLOCK = 167;
  localparam int ROW_SAMPLE = 28;
  localparam int CYCLE_SAMPLE = 2;
  localparam int REFRESH_CYCLES = 4;
  localparam int SETTLE = 16;
  localparam int CONV = 264;
  localparam int ROW_LENGTH = 324;
  localparam int CONV_DELAY = ROW_SAMPLE + 4 * REFRESH_CYCLES + SETTLE;
  localparam int SERIES_ROWS = 6;
  localparam int REFRESH_INTERVAL = 2000;
  localparam int MODEL_CLOCKS = 6000;

  // Output bit positions
  localparam int PRESET = 7;
  localparam int SAMPLE = 6;
  localparam int CMP_EN = 5;
  localparam int COARSE = 4;
  localparam int FINE = 3;
  localparam int TRIM = 2;
  localparam int CONVERT = 1;
  localparam int READY = 0;
  localparam logic [7:0] RESET_VALUE = 8'b1100_0000;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic row_start = 1'b0;
  logic trim_hold = 1'b0;
  logic preset, sample, cmp_en, pump_coarse, pump_fine, pump_trim, conv, ready;
  logic [7:0] actual;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .row_start(row_start),
      .trim_hold(trim_hold),
      .preset(preset),
      .sample(sample),
      .cmp_en(cmp_en),
      .pump_coarse(pump_coarse),
      .pump_fine(pump_fine),
      .pump_trim(pump_trim),
      .conv(conv),
      .ready(ready)
  );

  assign actual = {preset, sample, cmp_en, pump_coarse, pump_fine, pump_trim, conv, ready};

  always #5 clk = ~clk;

  int failures = 0;
  int mismatches_printed = 0;
  int clock_number = 0;
  bit checking = 1'b0;
  logic [7:0] expected[MODEL_CLOCKS];

  task automatic fail(input string message);
    failures++;
    $display("FAIL at clock %0d (%0t): %s", clock_number, $realtime, message);
  endtask

  // Model painting
  task automatic model_clear();
    for (int n = 0; n < MODEL_CLOCKS; n++) expected[n] = '0;
  endtask

  task automatic paint(input int signal, input int first, input int last);
    for (int n = first; n <= last && n < MODEL_CLOCKS; n++) expected[n][signal] = 1'b1;
  endtask

  task automatic unpaint_from(input int first);
    for (int n = first; n < MODEL_CLOCKS; n++) expected[n][7:1] = '0;
  endtask

  task automatic model_cycle(inout int cursor, input int leg, input int pump_clocks,
                             input bit hold);
    paint(SAMPLE, cursor, cursor + 1);
    paint(CMP_EN, cursor + 2, cursor + 2);
    if (!hold) paint(leg, cursor + 3, cursor + 2 + pump_clocks);
    cursor += 3 + pump_clocks;
  endtask

  task automatic model_power_up(input bit hold);
    int cursor;
    model_clear();
    paint(PRESET, 0, RESET_CLOCKS - 1);
    paint(SAMPLE, 0, RESET_CLOCKS - 1);
    cursor = RESET_CLOCKS;
    foreach (descent[i]) begin
      if (descent[i] >= 8) model_cycle(cursor, COARSE, descent[i] / 8, hold);
      else model_cycle(cursor, FINE, descent[i], hold);
    end
    repeat (FINE_DITHER) model_cycle(cursor, FINE, 1, hold);
    repeat (TRIM_DITHER) model_cycle(cursor, TRIM, 1, hold);
    if (cursor != READY_CLOCK) fail($sformatf("model ready at %0d", cursor));
    paint(READY, cursor, MODEL_CLOCKS - 1);
  endtask

  task automatic model_refresh(input int first, input bit hold);
    int cursor;
    unpaint_from(first);
    for (int n = 0; n < ROW_SAMPLE; n += 4) paint(SAMPLE, first + n, first + n + 1);
    cursor = first + ROW_SAMPLE;
    repeat (REFRESH_CYCLES) model_cycle(cursor, TRIM, 1, hold);
  endtask

  task automatic model_row(input int first, input bit hold);
    int conv_first;
    model_refresh(first, hold);
    conv_first = first + CONV_DELAY;
    paint(CMP_EN, conv_first - 2, conv_first - 1);
    paint(CMP_EN, conv_first, conv_first + CONV - 1);
    paint(CONVERT, conv_first, conv_first + CONV - 1);
    if (conv_first + CONV - first != ROW_LENGTH) fail("model row length");
  endtask

  // Bench actions
  always @(negedge clk) clock_number = clock_number + 1;

  task automatic wait_interval(input int n);
    do @(posedge clk); while (clock_number < n);
  endtask

  task automatic apply_reset(input int width_clocks);
    @(posedge clk);
    #1;
    checking = 1'b0;
    rst_n = 1'b0;
    #0.1;
    if (actual !== RESET_VALUE) fail($sformatf("outputs %b at reset assertion", actual));
    repeat (width_clocks) @(posedge clk);
    #1;
    if (actual !== RESET_VALUE) fail($sformatf("outputs %b before reset release", actual));
    clock_number = 0;
    rst_n = 1'b1;
    checking = 1'b1;
  endtask

  // row_start is high across the rising edge of clock n, so the row starts at n + 1
  task automatic pulse_row_start(input int n);
    wait_interval(n - 1);
    #2 row_start = 1'b1;
    @(posedge clk);
    #2 row_start = 1'b0;
  endtask

  // Model comparison at every rising edge
  always @(posedge clk) begin
    if (checking && clock_number > 0 && clock_number < MODEL_CLOCKS) begin
      if (actual !== expected[clock_number]) begin
        failures++;
        if (mismatches_printed < 20) begin
          mismatches_printed++;
          $display("FAIL at clock %0d: outputs %b, expected %b", clock_number, actual,
                   expected[clock_number]);
        end
      end
    end
  end

  // Outputs move only on falling edges
  always @(actual) begin
    if (rst_n && $realtime > 0 && ($rtoi($realtime * 1000) % 10000) != 5000)
      fail($sformatf("outputs changed to %b away from a falling edge", actual));
  end

  // Pumps stay low under trim_hold
  always @(posedge clk) begin
    if (trim_hold && (pump_coarse || pump_fine || pump_trim)) fail("pump high under trim_hold");
  end

  // Two compares before every conversion
  logic [1:0] cmp_en_history = '0;
  logic conv_before = 1'b0;
  int conv_rises = 0;
  int compared_conv_rises = 0;

  always @(posedge clk) begin
    if (rst_n) begin
      if (conv && !conv_before) begin
        conv_rises++;
        if (cmp_en_history != 2'b11)
          fail($sformatf("cmp_en %b on the two clocks before conv rose", cmp_en_history));
        else compared_conv_rises++;
      end
      cmp_en_history = {cmp_en_history[0], cmp_en};
      conv_before = conv;
    end else begin
      cmp_en_history = '0;
      conv_before = 1'b0;
    end
  end

  // Edge records since the last reset release
  int preset_fall, sample_fall, ready_rise;
  int sample_rises[$];
  logic [7:0] previous = RESET_VALUE;
  int sample_open_clocks = 0;

  always @(posedge clk) begin
    if (!rst_n) begin
      preset_fall = -1;
      sample_fall = -1;
      ready_rise = -1;
    end else begin
      if (previous[PRESET] && !preset && preset_fall < 0) preset_fall = clock_number;
      if (previous[SAMPLE] && !sample && sample_fall < 0) sample_fall = clock_number;
      if (!previous[READY] && ready && ready_rise < 0) ready_rise = clock_number;
      // A rise after three or more open clocks starts a row or an idle refresh;
      // cycles and the row window's gap leave the switches open for two.
      if (ready && sample && sample_open_clocks >= 3) sample_rises.push_back(clock_number);
    end
    sample_open_clocks = sample ? 0 : sample_open_clocks + 1;
    previous = actual;
  end

  // Conversion and sample windows as first clock and length
  int conv_firsts[$];
  int conv_lengths[$];
  int sample_firsts[$];
  int sample_lengths[$];
  int conv_open = -1;
  int sample_open = -1;

  always @(posedge clk) begin
    if (!rst_n) begin
      conv_open = -1;
      sample_open = -1;
    end else begin
      if (conv && conv_open < 0) conv_open = clock_number;
      if (!conv && conv_open >= 0) begin
        conv_firsts.push_back(conv_open);
        conv_lengths.push_back(clock_number - conv_open);
        conv_open = -1;
      end
      if (sample && sample_open < 0) sample_open = clock_number;
      if (!sample && sample_open >= 0) begin
        sample_firsts.push_back(sample_open);
        sample_lengths.push_back(clock_number - sample_open);
        sample_open = -1;
      end
    end
  end

  task automatic expect_equal(input string name, input int value, input int wanted);
    if (value != wanted) fail($sformatf("%s = %0d, expected %0d", name, value, wanted));
    else $display("ok   %s = %0d", name, value);
  endtask

  // Series of rows
  int series_firsts[$];

  task automatic clear_windows();
    conv_firsts.delete();
    conv_lengths.delete();
    sample_firsts.delete();
    sample_lengths.delete();
    compared_conv_rises = 0;
    series_firsts.delete();
  endtask

  // Sends row_start pulses at a fixed pitch and paints the rows that must run
  task automatic send_series(input int first, input int pitch, input bit alternate);
    for (int n = 0; n < SERIES_ROWS; n++)
      if (!alternate || n % 2 == 0) begin
        series_firsts.push_back(first + n * pitch);
        model_row(first + n * pitch, 1'b0);
      end
    for (int n = 0; n < SERIES_ROWS; n++) pulse_row_start(first + n * pitch - 1);
    wait_interval(series_firsts[$] + ROW_LENGTH + 5);
  endtask

  // The row window pulses the switches in the refresh cycles' rhythm, so a row
  // start brings pulses of two clocks every four clocks up to the settle clocks.
  task automatic check_series(input string name);
    int conv_windows = 0;
    int sample_windows = 0;
    int pulses;
    expect_equal({name, ": conversions"}, conv_firsts.size(), series_firsts.size());
    foreach (series_firsts[i]) begin
      if (i < conv_firsts.size() && conv_firsts[i] == series_firsts[i] + CONV_DELAY &&
          conv_lengths[i] == CONV)
        conv_windows++;
      pulses = 0;
      foreach (sample_firsts[j])
        if (sample_firsts[j] >= series_firsts[i] &&
            sample_firsts[j] < series_firsts[i] + ROW_SAMPLE + 4 * REFRESH_CYCLES &&
            (sample_firsts[j] - series_firsts[i]) % 4 == 0 &&
            sample_lengths[j] == CYCLE_SAMPLE)
          pulses++;
      if (pulses == ROW_SAMPLE / 4 + REFRESH_CYCLES) sample_windows++;
    end
    expect_equal({name, ": conversion windows of 264 clocks in place"}, conv_windows,
                 series_firsts.size());
    expect_equal({name, ": eleven sample pulses of 2 clocks from each row start"}, sample_windows,
                 series_firsts.size());
    expect_equal({name, ": conversions after two compares"}, compared_conv_rises,
                 series_firsts.size());
  endtask

  initial begin
    int row;
    int refresh;
    int third_row;

    // One-clock reset, rows, idle refreshes
    model_power_up(1'b0);
    apply_reset(1);
    pulse_row_start(100);
    pulse_row_start(READY_CLOCK - 1);
    wait_interval(READY_CLOCK + 1);
    expect_equal("preset fall clock after a one-clock reset", preset_fall, RESET_CLOCKS);
    expect_equal("sample fall clock after a one-clock reset", sample_fall, RESET_CLOCKS + 2);
    expect_equal("ready rise clock", ready_rise, READY_CLOCK);
    expect_equal("conversions before ready", conv_rises, 0);

    row = 200;
    model_row(row, 1'b0);
    pulse_row_start(row - 1);
    pulse_row_start(row + 100);
    // The last row_start that is still ignored comes on the last CONV clock but one
    pulse_row_start(row + ROW_LENGTH - 2);
    refresh = row + ROW_SAMPLE + 4 * REFRESH_CYCLES + REFRESH_INTERVAL;
    model_refresh(refresh, 1'b0);
    wait_interval(refresh + 10);
    expect_equal("conversions after one accepted row", conv_rises, 1);

    row = refresh + 20;
    model_row(row, 1'b0);
    pulse_row_start(row - 1);
    row = row + ROW_LENGTH + 1;
    third_row = row;
    model_row(row, 1'b0);
    pulse_row_start(row - 1);
    refresh = row + ROW_SAMPLE + 4 * REFRESH_CYCLES + REFRESH_INTERVAL;
    model_refresh(refresh, 1'b0);

    // A row_start during the compare of an idle refresh cycle
    row = refresh + ROW_SAMPLE + 3;
    model_row(row, 1'b0);
    pulse_row_start(row - 1);
    wait_interval(row + ROW_LENGTH + 5);
    expect_equal("conversions in the first run", conv_rises, 4);
    // The second row starts during the first idle refresh, so its sample does not rise again
    expect_equal("sample rises from idle in the first run", sample_rises.size(), 4);
    if (sample_rises.size() == 4) begin
      expect_equal("first row sample clock", sample_rises[0], 200);
      expect_equal("first idle refresh clock", sample_rises[1], 2244);
      expect_equal("third row sample clock", sample_rises[2], third_row);
      expect_equal("second idle refresh clock", sample_rises[3], refresh);
    end

    // trim_hold through calibration and a row
    trim_hold = 1'b1;
    model_power_up(1'b1);
    apply_reset(5);
    wait_interval(READY_CLOCK + 1);
    expect_equal("preset fall clock after a five-clock reset", preset_fall, RESET_CLOCKS);
    expect_equal("ready rise clock under trim_hold", ready_rise, READY_CLOCK);
    row = 180;
    model_row(row, 1'b1);
    pulse_row_start(row - 1);
    wait_interval(row + ROW_LENGTH + 5);
    trim_hold = 1'b0;

    // Reset in the middle of a row
    model_power_up(1'b0);
    apply_reset(1);
    row = 170;
    model_row(row, 1'b0);
    pulse_row_start(row - 1);
    wait_interval(row + 150);
    #3 checking = 1'b0;
    rst_n = 1'b0;
    #0.1;
    if (actual !== RESET_VALUE) fail($sformatf("outputs %b just after a mid-row reset", actual));
    else $display("ok   outputs at reset values just after a mid-row reset");
    repeat (3) @(posedge clk);
    #1;
    clock_number = 0;
    model_power_up(1'b0);
    rst_n = 1'b1;
    checking = 1'b1;
    wait_interval(READY_CLOCK + 1);
    expect_equal("ready rise clock after a mid-row reset", ready_rise, READY_CLOCK);
    row = 190;
    model_row(row, 1'b0);
    pulse_row_start(row - 1);
    wait_interval(row + ROW_LENGTH + 5);

    // Rows at the datasheet pitch run back to back
    model_power_up(1'b0);
    apply_reset(1);
    wait_interval(READY_CLOCK + 1);
    clear_windows();
    row = 180;
    send_series(row, ROW_LENGTH, 1'b0);
    check_series("rows at 324 clocks");

    // One clock short of the row, a row_start lands on the last CONV clock but one
    // and is ignored, so only every second row runs
    row = series_firsts[$] + ROW_LENGTH + 200;
    clear_windows();
    send_series(row, ROW_LENGTH - 1, 1'b1);
    check_series("rows at 323 clocks");

    $display("conversions checked = %0d", conv_rises);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
