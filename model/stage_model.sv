// Real-number model of the stage. At the falling edge of phi1e the differential input is sampled
// with its kT/C noise, the six comparators decide against their thresholds, and the selects from the
// encoder set the DAC at phi2. The amplify phase slews at the op-amp's slew rate and then settles
// with the loop's time constant until phi2e falls, where the next stage holds the residue.

module stage_model (
  input  logic       phi1e,
  input  logic       phi2,
  input  logic       phi2e,
  input  logic [6:1] sel,
  output logic [6:1] t
);

  // Parameters from block runs at the run's corner; +name=value overrides each
  real vref = 0.8;
  real cf = 250e-15;
  real cs [1:6] = '{125e-15, 125e-15, 125e-15, 125e-15, 125e-15, 125e-15};
  real cp = 60e-15;
  real gain = 3000.0;
  real gbw = 300e6;
  real slew = 400e6;
  real offset [1:6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real comparator_delay = 1.5e-9;
  real sampled_noise = 0.0;
  real opamp_noise = 0.0;
  integer seed = 1;

  // Conversion state, read by the testbench
  real vin = 0.0;
  real sampled = 0.0;
  real residue = 0.0;
  real live = 0.0;
  real t_amplify = 0.0;

  localparam real k_boltzmann = 1.380649e-23;

  // Box-Muller on the seeded generator
  function real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real threshold(input integer k);
    return (2 * k - 7) * vref / 8.0 + offset[k];
  endfunction

  function automatic real cs_total();
    real sum = 0.0;
    for (int k = 1; k <= 6; k++) sum += cs[k];
    return sum;
  endfunction

  // Ideal residue of the capacitor array for the selects held, before the amplifier's errors
  function automatic real dac_residue(input real sample, input logic [6:1] select);
    real charge = (cf + cs_total()) * sample;
    for (int k = 1; k <= 6; k++) charge -= cs[k] * (select[k] ? 1.0 : -1.0) * vref;
    return charge / cf;
  endfunction

  // Slewing, then linear settling over the amplify time, from a shorted output
  function automatic real settled(input real target, input real beta, input real seconds);
    real tau, linear, slewing, error;
    tau = 1.0 / (6.283185307179586 * beta * gbw);
    linear = slew * tau;
    if ($abs(target) > linear) begin
      slewing = ($abs(target) - linear) / slew;
      error = seconds > slewing ? linear * $exp(-(seconds - slewing) / tau) : $abs(target) - slew * seconds;
    end else begin
      error = $abs(target) * $exp(-seconds / tau);
    end
    return target - (target >= 0.0 ? error : -error);
  endfunction

  initial begin
    real value;
    string name;
    if ($value$plusargs("vref=%f", value)) vref = value;
    if ($value$plusargs("cf=%f", value)) cf = value;
    if ($value$plusargs("cp=%f", value)) cp = value;
    if ($value$plusargs("gain=%f", value)) gain = value;
    if ($value$plusargs("gbw=%f", value)) gbw = value;
    if ($value$plusargs("slew=%f", value)) slew = value;
    if ($value$plusargs("comparator_delay=%f", value)) comparator_delay = value;
    if ($value$plusargs("sampled_noise=%f", value)) sampled_noise = value;
    if ($value$plusargs("opamp_noise=%f", value)) opamp_noise = value;
    if ($value$plusargs("seed=%d", seed)) ;
    for (int k = 1; k <= 6; k++) begin
      name = $sformatf("cs%0d=%%f", k);
      if ($value$plusargs(name, value)) cs[k] = value;
      name = $sformatf("offset%0d=%%f", k);
      if ($value$plusargs(name, value)) offset[k] = value;
    end
    t = '0;
  end

  // Sampling instant and comparator decision
  always @(negedge phi1e) begin
    sampled = vin + sampled_noise * gaussian();
    #(comparator_delay * 1s);
    for (int k = 1; k <= 6; k++) t[k] = sampled > threshold(k);
  end

  // Amplify phase, held by the next stage when phi2e falls
  always @(posedge phi2) t_amplify = $realtime / 1s;

  always @(negedge phi2e) begin
    real beta, target;
    beta = cf / (cf + cs_total() + cp);
    target = dac_residue(sampled, sel) / (1.0 + 1.0 / (gain * beta));
    live = settled(target, beta, $realtime / 1s - t_amplify);
    residue = live + opamp_noise * gaussian();
  end

endmodule
