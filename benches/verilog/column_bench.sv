`timescale 1ns / 1ps

// Bench-side top for d_cosim. It carries the sequencer and the bench's Gray
// count, which starts at 0 with conv, counts up on every later falling clock
// edge and holds at 255 until conv falls. ngspice needs one input and one
// output vector here, so the bits are packed in port order.

module column_bench (
    input  logic [ 3:0] in,
    output logic [15:0] out
);

  logic clk, rst_n, row_start, trim_hold;
  logic preset, sample, cmp_en, pump_coarse, pump_fine, pump_trim, conv, ready;
  logic [7:0] count;
  logic [7:0] gray;

  assign {clk, rst_n, row_start, trim_hold} = in;
  // preset and sample leave inverted, so that the kit inverters driving them hold the column in reset at the
  // operating point, before Icarus has set any output
  assign out = {~preset, ~sample, cmp_en, pump_coarse, pump_fine, pump_trim, conv, ready, gray};

  sequencer sequencer (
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

  // Binary count, using conv from before the edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else if (!conv) count <= '0;
    else if (count != 8'd255) count <= count + 1'b1;
  end

  // The count clears one clock after conv falls, not with it. Clearing it on
  // the same edge would race the closing count latches of a column that never
  // crossed, which must read 255.
  assign gray = count ^ (count >> 1);

endmodule
