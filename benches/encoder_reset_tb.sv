// Reset test: rst_n is asserted while the clock and the comparator inputs are unknown or toggling,
// and every output bit that is still X or Z is counted once the inputs are known, before and after
// reset is released and after the first clock edge.

`timescale 1ns/1ps

module encoder_reset_tb;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic [6:1] t = 'x;
  logic [6:1] sel;
  logic [2:0] code;
  int unknown = 0;
  int seed = 7;

  encoder dut (.clk, .rst_n, .t, .sel, .code);

  task automatic count_unknown(input string stage);
    int bits = 0;
    for (int k = 1; k <= 6; k++) bits += sel[k] !== 1'b0 && sel[k] !== 1'b1;
    for (int k = 0; k <= 2; k++) bits += code[k] !== 1'b0 && code[k] !== 1'b1;
    if (bits > 0) $display("%s: sel %b, code %b", stage, sel, code);
    unknown += bits;
  endtask

  initial begin
    // unknown inputs, then reset asserted while they toggle
    #20 rst_n = 1'b0;
    for (int cycle = 0; cycle < 20; cycle++) begin
      #5 clk = cycle % 4 == 3 ? 1'bx : ~clk;
      t = $random(seed);
      if (cycle % 3 == 0) t[1 + cycle % 6] = 1'bx;
    end

    // known inputs, reset still asserted
    #5 clk = 1'b0;
    t = 6'b000111;
    #5 count_unknown("in reset");

    // released, then one clock edge
    rst_n = 1'b1;
    #5 count_unknown("after release");
    clk = 1'b1;
    #5 count_unknown("after the first edge");

    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
