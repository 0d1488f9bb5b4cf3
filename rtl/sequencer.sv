`timescale 1ns / 1ps

// Array sequencer for the snipslope column ADC. After reset it holds preset
// and sample, then runs the calibration cycles (sample, one compare, one pump
// window) down the descent and dither lists and raises ready. A row_start
// then runs the row sample window, the trim refresh cycles, the settle clocks
// and the conversion. A row_start on the last conversion clock starts the next
// row at once, and one earlier in a row is ignored. An idle refresh runs
// whenever no refresh has run for IDLE_REFRESH_CLOCKS. Every output is
// registered on the falling clock edge, so it is stable around the rising edge
// at which the comparators decide.

module sequencer #(
    parameter int RESET_CLOCKS = 16,
    parameter int CYCLE_SAMPLE_CLOCKS = 2,
    parameter int COMPARE_CLOCKS = 1,
    parameter int DESCENT_CYCLES = 10,
    parameter logic [8*DESCENT_CYCLES-1:0] DESCENT_STEPS =
        {8'd128, 8'd64, 8'd32, 8'd16, 8'd16, 8'd8, 8'd8, 8'd4, 8'd2, 8'd1},
    parameter int COARSE_RATIO = 8,
    parameter int FINE_DITHER_CYCLES = 4,
    parameter int TRIM_DITHER_CYCLES = 16,
    parameter int DITHER_PUMP_CLOCKS = 1,
    parameter int ROW_SAMPLE_CLOCKS = 28,
    parameter int REFRESH_CYCLES = 4,
    parameter int REFRESH_PUMP_CLOCKS = 1,
    parameter int SETTLE_CLOCKS = 16,
    parameter int SETTLE_COMPARE_CLOCKS = 2,
    parameter int CONV_CLOCKS = 264,
    parameter int IDLE_REFRESH_CLOCKS = 2000
) (
    input  logic clk,
    input  logic rst_n,
    input  logic row_start,
    input  logic trim_hold,
    output logic preset,
    output logic sample,
    output logic cmp_en,
    output logic pump_coarse,
    output logic pump_fine,
    output logic pump_trim,
    output logic conv,
    output logic ready
);

  localparam int CALIBRATION_CYCLES = DESCENT_CYCLES + FINE_DITHER_CYCLES + TRIM_DITHER_CYCLES;
  localparam int COUNT_WIDTH = $clog2(CONV_CLOCKS + 1);
  localparam int CYCLE_WIDTH = $clog2(CALIBRATION_CYCLES + 1);
  localparam int TIMER_WIDTH = $clog2(IDLE_REFRESH_CLOCKS + 1);
  localparam int REFRESH_CYCLE_CLOCKS = CYCLE_SAMPLE_CLOCKS + COMPARE_CLOCKS + REFRESH_PUMP_CLOCKS;

  typedef enum logic [2:0] {
    PRESET,
    CALIBRATE,
    IDLE,
    ROW_SAMPLE,
    REFRESH,
    SETTLE,
    CONVERT,
    IDLE_SAMPLE
  } state_t;

  typedef enum logic [1:0] {
    SAMPLE_PHASE,
    COMPARE_PHASE,
    PUMP_PHASE
  } phase_t;

  typedef enum logic [1:0] {
    COARSE,
    FINE,
    TRIM
  } leg_t;

  state_t state, state_next;
  phase_t phase, phase_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic [CYCLE_WIDTH-1:0] cycle, cycle_next;
  logic [TIMER_WIDTH-1:0] timer, timer_next;
  logic in_row, in_row_next;
  logic row_request;

  // Pump leg and width of a calibration cycle
  leg_t cycle_leg;
  logic [COUNT_WIDTH-1:0] cycle_pump_clocks;
  logic [7:0] step;

  always_comb begin
    step = '0;
    if (cycle < DESCENT_CYCLES) begin
      step = DESCENT_STEPS[8*(DESCENT_CYCLES-1-cycle)+:8];
      if (step >= COARSE_RATIO) begin
        cycle_leg = COARSE;
        cycle_pump_clocks = COUNT_WIDTH'(step / COARSE_RATIO);
      end else begin
        cycle_leg = FINE;
        cycle_pump_clocks = COUNT_WIDTH'(step);
      end
    end else if (cycle < DESCENT_CYCLES + FINE_DITHER_CYCLES) begin
      cycle_leg = FINE;
      cycle_pump_clocks = COUNT_WIDTH'(DITHER_PUMP_CLOCKS);
    end else begin
      cycle_leg = TRIM;
      cycle_pump_clocks = COUNT_WIDTH'(DITHER_PUMP_CLOCKS);
    end
  end

  // Row request, sampled on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) row_request <= 1'b0;
    else row_request <= row_start;
  end

  // Next state
  logic phase_done, last_cycle, refresh_due, row_accepted;

  always_comb begin
    state_next = state;
    phase_next = phase;
    count_next = count - 1'b1;
    cycle_next = cycle;
    in_row_next = in_row;
    timer_next = (timer == TIMER_WIDTH'(IDLE_REFRESH_CLOCKS)) ? timer : timer + 1'b1;

    phase_done = (count == '0);
    refresh_due = (timer >= TIMER_WIDTH'(IDLE_REFRESH_CLOCKS - 1));
    // A request seen on the last CONV clock starts the next row straight after
    // CONV, so rows run back to back at the row length. Earlier ones are dropped.
    row_accepted = row_request && (state == IDLE || state == IDLE_SAMPLE ||
                                   (state == REFRESH && !in_row) ||
                                   (state == CONVERT && phase_done));

    if (state == CALIBRATE) last_cycle = (cycle == CYCLE_WIDTH'(CALIBRATION_CYCLES - 1));
    else last_cycle = (cycle == CYCLE_WIDTH'(REFRESH_CYCLES - 1));

    if (row_accepted) begin
      state_next = ROW_SAMPLE;
      count_next = COUNT_WIDTH'(ROW_SAMPLE_CLOCKS - 1);
      in_row_next = 1'b1;
    end else begin
      case (state)
        PRESET: begin
          if (phase_done) begin
            state_next = CALIBRATE;
            phase_next = SAMPLE_PHASE;
            cycle_next = '0;
            count_next = COUNT_WIDTH'(CYCLE_SAMPLE_CLOCKS - 1);
          end
        end

        CALIBRATE, REFRESH: begin
          if (phase_done) begin
            case (phase)
              SAMPLE_PHASE: begin
                phase_next = COMPARE_PHASE;
                count_next = COUNT_WIDTH'(COMPARE_CLOCKS - 1);
              end
              COMPARE_PHASE: begin
                phase_next = PUMP_PHASE;
                if (state == CALIBRATE) count_next = cycle_pump_clocks - 1'b1;
                else count_next = COUNT_WIDTH'(REFRESH_PUMP_CLOCKS - 1);
              end
              default: begin
                phase_next = SAMPLE_PHASE;
                count_next = COUNT_WIDTH'(CYCLE_SAMPLE_CLOCKS - 1);
                cycle_next = cycle + 1'b1;
                if (last_cycle) begin
                  timer_next = '0;
                  if (in_row) begin
                    state_next = SETTLE;
                    count_next = COUNT_WIDTH'(SETTLE_CLOCKS - 1);
                  end else begin
                    state_next = IDLE;
                  end
                end
              end
            endcase
          end
        end

        ROW_SAMPLE, IDLE_SAMPLE: begin
          if (phase_done) begin
            state_next = REFRESH;
            phase_next = SAMPLE_PHASE;
            cycle_next = '0;
            count_next = COUNT_WIDTH'(CYCLE_SAMPLE_CLOCKS - 1);
          end
        end

        SETTLE: begin
          if (phase_done) begin
            state_next = CONVERT;
            count_next = COUNT_WIDTH'(CONV_CLOCKS - 1);
          end
        end

        CONVERT: begin
          if (phase_done) begin
            state_next = IDLE;
            in_row_next = 1'b0;
          end
        end

        default: begin
          count_next = count;
          if (refresh_due) begin
            state_next = IDLE_SAMPLE;
            count_next = COUNT_WIDTH'(ROW_SAMPLE_CLOCKS - 1);
          end
        end
      endcase
    end
  end

  // State registers
  // rst_n is not synchronised here, so its release must meet recovery against
  // the falling edge. The benches release it next to a rising edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= PRESET;
      phase <= SAMPLE_PHASE;
      count <= COUNT_WIDTH'(RESET_CLOCKS - 1);
      cycle <= '0;
      timer <= '0;
      in_row <= 1'b0;
    end else begin
      state <= state_next;
      phase <= phase_next;
      count <= count_next;
      cycle <= cycle_next;
      timer <= timer_next;
      in_row <= in_row_next;
    end
  end

  // Output decode of the next state
  logic pump_next;
  leg_t leg_next;

  always_comb begin
    pump_next = (state_next == CALIBRATE || state_next == REFRESH) &&
                phase_next == PUMP_PHASE && !trim_hold;
    leg_next = TRIM;
    if (state_next == CALIBRATE && state == CALIBRATE) leg_next = cycle_leg;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset <= 1'b1;
      sample <= 1'b1;
      cmp_en <= 1'b0;
      pump_coarse <= 1'b0;
      pump_fine <= 1'b0;
      pump_trim <= 1'b0;
      conv <= 1'b0;
      ready <= 1'b0;
    end else begin
      preset <= (state_next == PRESET);
      // A row or idle window pulses the switches in the rhythm of a refresh
      // cycle, ending with the switches open for a compare and a pump. Every
      // switch edge kicks the shared VBIAS line, which recovers over about a
      // clock, so a window held closed would leave the line quieter at the first
      // refresh samples than in the dither that set VC.
      sample <= (state_next == PRESET ||
                 ((state_next == ROW_SAMPLE || state_next == IDLE_SAMPLE) &&
                  (count_next % COUNT_WIDTH'(REFRESH_CYCLE_CLOCKS)) >=
                  COUNT_WIDTH'(COMPARE_CLOCKS + REFRESH_PUMP_CLOCKS)) ||
                 ((state_next == CALIBRATE || state_next == REFRESH) &&
                  phase_next == SAMPLE_PHASE));
      cmp_en <= ((state_next == CALIBRATE || state_next == REFRESH) &&
                 phase_next == COMPARE_PHASE) ||
                (state_next == SETTLE && count_next < COUNT_WIDTH'(SETTLE_COMPARE_CLOCKS)) ||
                state_next == CONVERT;
      pump_coarse <= pump_next && leg_next == COARSE;
      pump_fine <= pump_next && leg_next == FINE;
      pump_trim <= pump_next && leg_next == TRIM;
      conv <= (state_next == CONVERT);
      ready <= (state_next != PRESET && state_next != CALIBRATE);
    end
  end

endmodule
