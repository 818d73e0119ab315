// Self-checking encoder bench around the stage model. The model's comparators decide a 64-step ramp
// and then a 1 MHz-region tone, one flipped comparator output (a bubble) goes into every third
// conversion, and each conversion's selects and registered code are checked against a reference
// worked out from the model's count of ones and the bubble's place.

`timescale 1ns/1ps

module encoder_tb;

  localparam int RAMP_STEPS = 64;
  localparam int TONE_SAMPLES = 128;
  localparam int TONE_CYCLES = 25;
  localparam real FULL_SCALE = 0.8;
  localparam real TONE_AMPLITUDE = 0.713;

  logic phi1e = 1'b1;
  logic phi2 = 1'b0;
  logic phi2e = 1'b0;
  logic rst_n = 1'b0;
  logic [6:1] decided;
  logic [6:1] t;
  logic [6:1] sel;
  logic [2:0] code;
  int bubble = 0;
  int failures = 0;
  int checks = 0;
  int conversions = 0;

  stage_model model (.phi1e, .phi2, .phi2e, .sel, .t(decided));
  encoder dut (.clk(phi2), .rst_n, .t, .sel, .code);

  assign t = bubble == 0 ? decided : decided ^ (6'b1 << (bubble - 1));

  function automatic int ones(input logic [6:1] word);
    int count = 0;
    for (int k = 1; k <= 6; k++) count += word[k];
    return count;
  endfunction

  function automatic logic [6:1] thermometer(input int count);
    return 6'((7'b1 << count) - 1);
  endfunction

  // A bubble more than two places from the edge of the ones is removed. Within two places it
  // moves the edge by one, up for a one among the zeros and down for a zero among the ones.
  function automatic int expected_count(input int count, input int flipped);
    if (flipped == 0) return count;
    if (flipped == count + 1 || flipped == count + 2) return count + 1;
    if (flipped == count || flipped == count - 1) return count - 1;
    return count;
  endfunction

  task automatic convert(input real vin, input int flipped);
    int count;
    int expected;
    model.vin = vin;
    #93 phi1e = 1'b0;
    bubble = flipped;
    #6.5;
    count = ones(decided);
    expected = expected_count(count, flipped);
    if (decided !== thermometer(count)) begin
      $display("conversion %0d: the model decided %b, not a thermometer word", conversions, decided);
      failures++;
    end
    checks++;
    if (sel !== thermometer(expected)) begin
      $display("conversion %0d: vin %f, t %b, sel %b, expected %b", conversions, vin, t, sel, thermometer(expected));
      failures++;
    end
    #0.5 phi2 = 1'b1;
    phi2e = 1'b1;
    #1;
    checks++;
    if (code !== 3'(expected)) begin
      $display("conversion %0d: vin %f, t %b, code %0d, expected %0d", conversions, vin, t, code, expected);
      failures++;
    end
    #92 phi2e = 1'b0;
    #2 phi2 = 1'b0;
    bubble = 0;
    #5 phi1e = 1'b1;
    conversions++;
  endtask

  initial begin
    real vin;
    #50 rst_n = 1'b1;
    #150;

    // ramp
    for (int step = 0; step < RAMP_STEPS; step++) begin
      vin = -FULL_SCALE + 2.0 * FULL_SCALE * (step + 0.5) / RAMP_STEPS;
      convert(vin, conversions % 3 == 2 ? 1 + (conversions / 3) % 6 : 0);
    end

    // tone
    for (int sample = 0; sample < TONE_SAMPLES; sample++) begin
      vin = TONE_AMPLITUDE * $sin(6.283185307179586 * TONE_CYCLES * sample / TONE_SAMPLES);
      convert(vin, conversions % 3 == 2 ? 1 + (conversions / 3) % 6 : 0);
    end

    $display("conversions = %0d", conversions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
