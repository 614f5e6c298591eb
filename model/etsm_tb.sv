// Tracking bench of the real-number model: the sequencer, the model and one envelope target.
`timescale 1ns / 1ps

module etsm_tb;

  // ENVELOPE TARGET
  // The first PWL source of the file that the transistor decks include, Vtarget, at its
  // own 1 ns points.
  real target_times [$];
  real target_values [$];

  task automatic read_target(input string path);
    integer file;
    integer status;
    string line;
    real time_s;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "etsm_tb: cannot read %s", path);
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      if (status == 0) break;
      if (line.len() < 2 || line.substr(0, 1) != "+ ") continue;
      if (line.substr(0, 2) == "+ )") break;
      status = $sscanf(line, "+ %f %f", time_s, value);
      if (status != 2) $fatal(1, "etsm_tb: %s holds an unreadable point: %s", path, line);
      if (target_times.size() > 0 && time_s * 1e9 <= target_times[$])
        $fatal(1, "etsm_tb: %s runs back in time at %g s", path, time_s);
      target_times.push_back(time_s * 1e9);
      target_values.push_back(value);
    end
    $fclose(file);
    if (target_times.size() < 100) $fatal(1, "etsm_tb: %s holds %0d points", path, target_times.size());
  endtask

  function automatic real target_at(input real t);
    int low;
    int high;
    int middle;
    if (t <= target_times[0]) return target_values[0];
    if (t >= target_times[$]) return target_values[$];
    low = 0;
    high = target_times.size() - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (target_times[middle] <= t) low = middle;
      else high = middle;
    end
    return target_values[low] + (target_values[high] - target_values[low]) *
           (t - target_times[low]) / (target_times[high] - target_times[low]);
  endfunction

  // SEQUENCER AND MODEL
  logic clk = 1'b0;
  logic en = 1'b0;
  logic en_bias, en_amp, en_buck;
  real env = 0.0;
  real target = 0.0;
  real out, i_amp, i_ind, sw, e_supply;
  logic p_on, n_on;

  seq sequencer (.clk(clk), .en(en), .en_bias(en_bias), .en_amp(en_amp), .en_buck(en_buck));

  etsm_model modulator (.en_bias(en_bias), .en_amp(en_amp), .en_buck(en_buck), .env(env),
                        .out(out), .i_amp(i_amp), .i_ind(i_ind), .p_on(p_on), .n_on(n_on),
                        .sw(sw), .e_supply(e_supply));

  // CLK at 40 MHz from 10 ns, EN at 100 ns, as in the transistor decks
  initial begin
    #10;
    forever begin
      clk = 1'b1;
      #12.5;
      clk = 1'b0;
      #12.5;
    end
  end

  initial begin
    #100 en = 1'b1;
  end

  // MEASUREMENT
  // Sums over the window at the sample step, with the supply energy taken at its ends.
  real from_ns, to_ns, sample_ns;
  string target_path, wave_path;
  integer wave_file;
  real error_sum, amp_sum, load_sum, power_sum, energy_from, last_wave;
  integer samples, edges;
  logic p_previous;

  initial begin
    real i_load;
    if (!$value$plusargs("target=%s", target_path)) $fatal(1, "etsm_tb: no +target=FILE given");
    if (!$value$plusargs("from_ns=%f", from_ns)) $fatal(1, "etsm_tb: no +from_ns given");
    if (!$value$plusargs("to_ns=%f", to_ns)) $fatal(1, "etsm_tb: no +to_ns given");
    if (to_ns <= from_ns || from_ns < 0) $fatal(1, "etsm_tb: window %g to %g ns is empty", from_ns, to_ns);
    sample_ns = 0.1;
    read_target(target_path);
    if (target_times[$] < to_ns) $fatal(1, "etsm_tb: %s ends at %g ns, before %g ns", target_path, target_times[$], to_ns);
    wave_file = 0;
    if ($value$plusargs("wave=%s", wave_path)) begin
      wave_file = $fopen(wave_path, "w");
      if (wave_file == 0) $fatal(1, "etsm_tb: cannot write %s", wave_path);
      $fdisplay(wave_file, "time target out i_amp i_ind sw");
    end
    error_sum = 0.0;
    amp_sum = 0.0;
    load_sum = 0.0;
    power_sum = 0.0;
    samples = 0;
    edges = 0;
    last_wave = -1.0;
    p_previous = 1'b0;

    while ($realtime < to_ns) begin
      target = target_at($realtime);
      env = target / 2.0;
      #(sample_ns);
      if (wave_file != 0 && $realtime - last_wave >= 1.0 - 1e-6) begin
        $fdisplay(wave_file, "%.4e %.6f %.6f %.6e %.6e %.5f", $realtime * 1e-9, target, out, i_amp, i_ind, sw);
        last_wave = $realtime;
      end
      if ($realtime > from_ns && $realtime <= to_ns) begin
        if (samples == 0) energy_from = e_supply;
        i_load = i_amp + i_ind;
        error_sum = error_sum + (out - target_at($realtime)) ** 2;
        amp_sum = amp_sum + i_amp ** 2;
        load_sum = load_sum + i_load ** 2;
        power_sum = power_sum + out * i_load;
        samples++;
        if (p_on && !p_previous) edges++;
      end
      p_previous = p_on;
    end

    if (samples < 10) $fatal(1, "etsm_tb: %0d samples in the window", samples);
    $display("model_err_rms_mv = %.4f", 1e3 * $sqrt(error_sum / samples));
    $display("model_opamp_irms_pct = %.4f", 100.0 * $sqrt(amp_sum / load_sum));
    $display("model_eff_pct = %.4f", 100.0 * (power_sum / samples) /
             ((e_supply - energy_from) / ((to_ns - from_ns) * 1e-9)));
    $display("model_load_mw = %.4f", 1e3 * power_sum / samples);
    $display("model_switching_mhz = %.4f", 1e3 * edges / (to_ns - from_ns));
    if (wave_file != 0) $fclose(wave_file);
    $finish;
  end

endmodule
