// Test bench of the real-number model's equations, one case per run chosen by +case=NAME.
`timescale 1ns / 1ps

module model_tb;

  logic en_bias = 1'b0;
  logic en_amp = 1'b0;
  logic en_buck = 1'b0;
  real env = 0.8;
  real out, i_amp, i_ind, sw, e_supply;
  logic p_on, n_on;
  string name;

  // The no-load case removes the PA resistor, so the detector must park the buck.
  etsm_model modulator (.en_bias(en_bias), .en_amp(en_amp), .en_buck(en_buck), .env(env),
                        .out(out), .i_amp(i_amp), .i_ind(i_ind), .p_on(p_on), .n_on(n_on),
                        .sw(sw), .e_supply(e_supply));
  etsm_model #(.R_LOAD(1e9)) unloaded (.en_bias(en_bias), .en_amp(en_amp), .en_buck(en_buck), .env(env),
                        .out(), .i_amp(), .i_ind(), .p_on(), .n_on(), .sw(), .e_supply());

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "model_tb: no +case=NAME given");
    if (name == "dc") dc_case();
    else if (name == "sine") sine_case();
    else if (name == "slopes") slopes_case();
    else if (name == "park") park_case();
    else if (name == "energy") energy_case();
    else $fatal(1, "model_tb: unknown case %s", name);
    $finish;
  end

  // DC GAIN AND CURRENT SIGN
  // The buck stays off, so the op-amp sources the whole load current.
  task automatic dc_case;
    en_bias = 1'b1;
    en_amp = 1'b1;
    #600;
    $display("result out = %.6f", out);
    $display("result i_amp = %.6f", i_amp);
  endtask

  // SMALL-SIGNAL ERROR AT 5 MHz
  // Amplitude of OUT - 2 ENV over whole periods, from its sine and cosine parts.
  task automatic sine_case;
    real sum_sin;
    real sum_cos;
    real phase;
    real error;
    integer count;
    en_bias = 1'b1;
    en_amp = 1'b1;
    sum_sin = 0.0;
    sum_cos = 0.0;
    count = 0;
    for (int k = 0; k < 140000; k++) begin
      phase = 2.0 * 3.141592653589793 * 5e6 * $realtime * 1e-9;
      env = 0.8 + 0.05 * $sin(phase);
      #0.01;
      if ($realtime >= 400.0) begin
        error = out - 2.0 * env;
        sum_sin = sum_sin + error * $sin(phase);
        sum_cos = sum_cos + error * $cos(phase);
        count++;
      end
    end
    $display("result error_amplitude = %.6e", 2.0 * $sqrt(sum_sin ** 2 + sum_cos ** 2) / count);
  endtask

  // INDUCTOR SLOPES
  // The comparator switches the buck. The slope in the middle of each phase is compared
  // with the voltage across the coil over its inductance.
  task automatic slopes_case;
    real i_start;
    real v_across;
    integer seen_p;
    integer seen_n;
    en_bias = 1'b1;
    en_amp = 1'b1;
    #300 en_buck = 1'b1;
    #700;
    seen_p = 0;
    seen_n = 0;
    while (seen_p == 0 || seen_n == 0) begin
      @(posedge p_on or posedge n_on);
      #5;
      if (!(p_on || n_on)) continue;
      v_across = sw - out - 3.14 * i_ind;
      i_start = i_ind;
      #1;
      if (p_on && seen_p == 0) begin
        $display("result slope_p = %.6e", (i_ind - i_start) / 1e-9);
        $display("result expected_p = %.6e", v_across / 1e-6);
        seen_p = 1;
      end else if (n_on && seen_n == 0) begin
        $display("result slope_n = %.6e", (i_ind - i_start) / 1e-9);
        $display("result expected_n = %.6e", v_across / 1e-6);
        seen_n = 1;
      end
    end
  endtask

  // ZERO-CURRENT DETECTOR
  // With no load, the buck released with the op-amp carries OUT's first rise and must then
  // park: the NMOS phase ends at zero inductor current and leaves both switches off.
  integer unloaded_edges = 0;
  always @(posedge unloaded.p_on) unloaded_edges++;

  task automatic park_case;
    real on_ns;
    en_bias = 1'b1;
    en_amp = 1'b1;
    en_buck = 1'b1;
    #1200;
    on_ns = 0.0;
    for (int k = 0; k < 500; k++) begin
      #1;
      if (unloaded.p_on || unloaded.n_on) on_ns = on_ns + 1.0;
    end
    $display("result p_edges = %0d", unloaded_edges);
    $display("result switch_on_ns = %.1f", on_ns);
    $display("result i_ind_unloaded = %.6e", unloaded.i_ind);
    $display("result out_unloaded = %.6f", unloaded.out);
  endtask

  // SUPPLY ENERGY
  // Buck off: the supply gives VDD times the quiescent and the sourced current.
  task automatic energy_case;
    real energy_start;
    en_bias = 1'b1;
    en_amp = 1'b1;
    #600;
    energy_start = e_supply;
    #200;
    $display("result power = %.6e", (e_supply - energy_start) / 200e-9);
    $display("result i_amp = %.6f", i_amp);
  endtask

endmodule
