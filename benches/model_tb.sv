// Stage model run for the model bench: conversions of a list of inputs (+inputs=FILE, one "vin vref"
// line each) or of a coherent tone (+samples, +cycles, +amplitude), each printed with its code and
// the residue that the next stage holds.

`timescale 1ns/1ps

module model_tb;

  logic phi1e = 1'b1;
  logic phi2 = 1'b0;
  logic phi2e = 1'b0;
  logic rst_n = 1'b0;
  logic [6:1] t;
  logic [6:1] sel;
  logic [2:0] code;

  stage_model model (.phi1e, .phi2, .phi2e, .sel, .t);
  encoder encoder (.clk(phi2), .rst_n, .t, .sel, .code);

  task automatic convert(input int index, input real vin);
    model.vin = vin;
    #93 phi1e = 1'b0;
    #7 phi2 = 1'b1;
    phi2e = 1'b1;
    #93 phi2e = 1'b0;
    #1 $display("conversion %0d %.9f %0d %.9f", index, model.sampled, code, model.residue);
    #1 phi2 = 1'b0;
    #5 phi1e = 1'b1;
  endtask

  initial begin
    string inputs;
    int file;
    int samples;
    int cycles;
    real amplitude;
    real vin;
    real vref;
    int index;

    index = 0;
    #50 rst_n = 1'b1;
    #150;
    if ($value$plusargs("inputs=%s", inputs)) begin
      file = $fopen(inputs, "r");
      if (file == 0) begin
        $display("model_tb: cannot open %s", inputs);
        $finish;
      end
      while ($fscanf(file, "%f %f\n", vin, vref) == 2) begin
        model.vref = vref;
        convert(index, vin);
        index++;
      end
      $fclose(file);
    end else if ($value$plusargs("samples=%d", samples) && $value$plusargs("cycles=%d", cycles)
                 && $value$plusargs("amplitude=%f", amplitude)) begin
      for (index = 0; index < samples; index++)
        convert(index, amplitude * $sin(6.283185307179586 * cycles * index / samples));
    end else begin
      $display("model_tb: give +inputs=FILE or +samples, +cycles and +amplitude");
    end
    $display("conversions = %0d", index);
    $finish;
  end

endmodule
