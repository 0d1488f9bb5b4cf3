`timescale 1ns / 1ps

// Reset test: no output of the sequencer may be unknown from reset onwards
module reset_tb;

  localparam int CHECK_CLOCKS = 600;

  logic clk = 1'b1;
  logic rst_n;
  logic row_start = 1'b0;
  logic trim_hold = 1'b0;
  logic [7:0] outputs;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .row_start(row_start),
      .trim_hold(trim_hold),
      .preset(outputs[7]),
      .sample(outputs[6]),
      .cmp_en(outputs[5]),
      .pump_coarse(outputs[4]),
      .pump_fine(outputs[3]),
      .pump_trim(outputs[2]),
      .conv(outputs[1]),
      .ready(outputs[0])
  );

  always #5 clk = ~clk;

  int unknown_outputs = 0;
  int checked_clocks = 0;

  task automatic check_outputs();
    checked_clocks++;
    for (int i = 0; i < 8; i++) if ($isunknown(outputs[i])) unknown_outputs++;
  endtask

  // Reset is asserted before the first clock edge, so the outputs must be known without one
  initial begin
    rst_n = 1'b0;
    #1 check_outputs();
    repeat (3) begin
      @(posedge clk);
      check_outputs();
    end
    #1 rst_n = 1'b1;

    // A row after calibration covers every output
    repeat (CHECK_CLOCKS) begin
      @(posedge clk);
      check_outputs();
      row_start <= (checked_clocks == 200);
    end

    $display("checked_clocks = %0d", checked_clocks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
