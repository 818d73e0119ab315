// Turns the six comparator outputs into the DAC selects and the stage code.
// Each select is the majority of a comparator and its two neighbours, with a
// one below t1 and a zero above t6, which removes single bubbles from the
// thermometer. The code is the number of ones in the selects, registered on
// the rising edge of clk and cleared asynchronously while rst_n is low.

module encoder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:1] t,
  output logic [6:1] sel,
  output logic [2:0] code
);

  logic [7:0] padded;
  logic [2:0] ones;

  assign padded = {1'b0, t, 1'b1};

  // Bubble correction
  always_comb begin
    for (int k = 1; k <= 6; k++) begin
      sel[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1])
             | (padded[k-1] & padded[k+1]);
    end
  end

  // Ones count
  always_comb begin
    ones = '0;
    for (int k = 1; k <= 6; k++) begin
      ones = ones + {2'b00, sel[k]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
    end else begin
      code <= ones;
    end
  end

endmodule
