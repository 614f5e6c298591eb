// Real-number model of the envelope-tracking supply modulator with its PA load and inductor.
`timescale 1ns / 1ps

module etsm_model #(
  parameter real STEP_NS = 0.01,   // fixed integration step
  parameter real R_LOAD = 20.0,    // PA load
  parameter real C_LOAD = 100e-12,
  parameter real L_BUCK = 1e-6,    // inductor, Q of 20 at 10 MHz
  parameter real R_BUCK = 3.14,
  parameter real V_DIODE = 0.7     // body diode of a power switch
) (
  input  logic en_bias,
  input  logic en_amp,
  input  logic en_buck,
  input  real  env,       // V, half the target
  output real  out,       // V at the PA
  output real  i_amp,     // A, op-amp output current
  output real  i_ind,     // A, inductor current
  output logic p_on,
  output logic n_on,
  output real  sw,        // V, switching node
  output real  e_supply   // J, energy from VDD and PVDD since time zero
);

  // PARAMETERS FROM BLOCK SIMULATIONS
  real vdd;           // V, VDD and PVDD
  real gain;          // closed-loop gain, OUT over ENV
  // The loop at three op-amp currents: sinking, idle and sourcing loop_current_a. The
  // class-AB stage is stiffer away from idle.
  real loop_current_a;
  real gbw_hz [3];    // first stage, gain-bandwidth
  real pole1_hz [3];  // first stage, finite-gain pole
  real pole2_hz [3];  // output stage pole
  real ro_ohm [3];    // open-loop output resistance
  real ff_cap;        // feed-forward of SW - OUT into the feedback node, capacitive path
  real ff_res;        // resistive path, blocked at DC
  real ff_corner_hz;  // corner of the feedback node
  real ff_block_hz;   // DC block of the resistive path
  real iq_a;          // analog quiescent current from VDD
  real isource_a;     // output stage limits
  real isink_a;
  real thr_p_a;       // comparator thresholds referred to the op-amp current
  real thr_n_a;
  real comp_delay_ns; // op-amp current to latch
  real drive_delay_ns;// latch to power switch
  real dead_ns;       // non-overlap
  real ron_p_ohm;
  real ron_n_ohm;
  real zcd_trip_a;    // inductor current at which the NMOS phase ends
  real e_cycle_j;     // gate drive and switching loss of one cycle

  string params_path;

  // Each parameter must be given exactly once, and nothing else may appear.
  localparam int COUNT = 31;
  string names [COUNT] = '{"vdd", "gain", "loop_current_a",
                           "gbw_sink_hz", "pole1_sink_hz", "pole2_sink_hz", "ro_sink_ohm",
                           "gbw_hz", "pole1_hz", "pole2_hz", "ro_ohm",
                           "gbw_source_hz", "pole1_source_hz", "pole2_source_hz", "ro_source_ohm", "ff_cap",
                           "ff_res", "ff_corner_hz", "ff_block_hz", "iq_a", "isource_a", "isink_a", "thr_p_a", "thr_n_a",
                           "comp_delay_ns", "drive_delay_ns", "dead_ns", "ron_p_ohm", "ron_n_ohm",
                           "zcd_trip_a", "e_cycle_j"};

  task automatic read_params;
    integer file;
    integer status;
    integer line_number;
    integer index;
    bit seen [COUNT];
    real values [COUNT];
    string line;
    string name;
    real value;

    if (!$value$plusargs("model_params=%s", params_path))
      $fatal(1, "etsm_model: no +model_params=FILE given");
    file = $fopen(params_path, "r");
    if (file == 0) $fatal(1, "etsm_model: cannot read %s", params_path);
    for (int i = 0; i < COUNT; i++) seen[i] = 1'b0;
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      if (status == 0) break;
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      status = $sscanf(line, "%s %f", name, value);
      if (status != 2) $fatal(1, "etsm_model: %s line %0d is not 'name value': %s", params_path, line_number, line);
      index = -1;
      for (int i = 0; i < COUNT; i++) if (names[i] == name) index = i;
      if (index < 0) $fatal(1, "etsm_model: %s line %0d names an unknown parameter %s", params_path, line_number, name);
      if (seen[index]) $fatal(1, "etsm_model: %s gives %s twice", params_path, name);
      seen[index] = 1'b1;
      values[index] = value;
    end
    $fclose(file);
    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "etsm_model: %s lacks %s", params_path, names[i]);

    vdd = values[0];
    gain = values[1];
    loop_current_a = values[2];
    for (int point = 0; point < 3; point++) begin
      gbw_hz[point] = values[3 + 4 * point];
      pole1_hz[point] = values[4 + 4 * point];
      pole2_hz[point] = values[5 + 4 * point];
      ro_ohm[point] = values[6 + 4 * point];
      if (gbw_hz[point] <= 0 || pole1_hz[point] <= 0 || pole2_hz[point] <= 0 || ro_ohm[point] <= 0)
        $fatal(1, "etsm_model: %s holds a loop value out of range", params_path);
    end
    ff_cap = values[15];
    ff_res = values[16];
    ff_corner_hz = values[17];
    ff_block_hz = values[18];
    iq_a = values[19];
    isource_a = values[20];
    isink_a = values[21];
    thr_p_a = values[22];
    thr_n_a = values[23];
    comp_delay_ns = values[24];
    drive_delay_ns = values[25];
    dead_ns = values[26];
    ron_p_ohm = values[27];
    ron_n_ohm = values[28];
    zcd_trip_a = values[29];
    e_cycle_j = values[30];

    if (vdd <= 0 || gain <= 0 || loop_current_a <= 0 ||
        isource_a <= 0 || isink_a <= 0 || thr_p_a <= 0 || thr_n_a <= 0 || ron_p_ohm <= 0 || ron_n_ohm <= 0 ||
        ff_corner_hz <= 0 || ff_block_hz <= 0 || ff_cap < 0 || ff_res < 0 || comp_delay_ns < 0 || drive_delay_ns < 0 || dead_ns < 0 || e_cycle_j < 0)
      $fatal(1, "etsm_model: %s holds a value out of range", params_path);
  endtask

  // STATE
  real stage1;       // first-stage output, volts at OUT
  real stage2;       // after the output-stage pole
  real ff_blocked;   // resistive path after its DC block
  real ff_state;     // feed-forward at the feedback node
  real ff_previous;
  logic latch;       // comparator: 1 asks for the PMOS phase
  logic latch_late;  // after the comparator and driver delays
  logic latch_pending;
  real t_latch;      // when latch_pending reaches latch_late
  real t_p_on;       // pending switch turn-on times, negative when none
  real t_n_on;
  logic parked;      // the zero-current detector ended the NMOS phase

  localparam real PI = 3.141592653589793;

  // OUTPUT STAGE
  // Its incremental resistance runs linearly from idle to each point and is held beyond,
  // so the drive v = stage2 - OUT is the integral of that resistance over the current.
  function automatic real drive_at(input real current);
    real point_ro;
    real bound;
    point_ro = (current >= 0.0) ? ro_ohm[2] : ro_ohm[0];
    bound = (current >= 0.0) ? loop_current_a : -loop_current_a;
    if (current / bound <= 1.0)
      return ro_ohm[1] * current + (point_ro - ro_ohm[1]) * current * current / (2.0 * bound);
    return bound * (ro_ohm[1] + point_ro) / 2.0 + point_ro * (current - bound);
  endfunction

  // Its inverse, the root of the quadratic that keeps the sign of the drive.
  function automatic real current_at(input real drive);
    real point_ro;
    real bound;
    real curve;
    point_ro = (drive >= 0.0) ? ro_ohm[2] : ro_ohm[0];
    bound = (drive >= 0.0) ? loop_current_a : -loop_current_a;
    curve = (point_ro - ro_ohm[1]) / (2.0 * bound);
    if (drive / drive_at(bound) > 1.0) return bound + (drive - drive_at(bound)) / point_ro;
    return 2.0 * drive / (ro_ohm[1] + $sqrt(ro_ohm[1] * ro_ohm[1] + 4.0 * curve * drive));
  endfunction

  // A loop value at the op-amp's present current, linear between the three points and
  // held beyond them.
  function automatic real at_current(input real sink, input real idle, input real source, input real current);
    real x;
    x = current / loop_current_a;
    if (x < -1.0) x = -1.0;
    if (x > 1.0) x = 1.0;
    if (x < 0.0) return idle - x * (sink - idle);
    return idle + x * (source - idle);
  endfunction

  initial begin
    read_params();
    out = 0.0;
    i_amp = 0.0;
    i_ind = 0.0;
    sw = 0.0;
    e_supply = 0.0;
    stage1 = 0.0;
    stage2 = 0.0;
    ff_blocked = 0.0;
    ff_state = 0.0;
    ff_previous = 0.0;
    latch = 1'b0;
    latch_late = 1'b0;
    latch_pending = 1'b0;
    t_latch = -1.0;
    t_p_on = -1.0;
    t_n_on = -1.0;
    parked = 1'b0;
    p_on = 1'b0;
    n_on = 1'b0;
    forever begin
      #(STEP_NS) step(STEP_NS * 1e-9);
    end
  end

  task automatic step(input real dt);
    real now;
    real error;
    real gbw;
    real pole1;
    real pole2;
    real ff_input;
    real amp_on;
    real stage_low;
    real stage_high;
    real i_source;
    real p_vdd;
    real p_pvdd;
    real di;

    now = $realtime;
    amp_on = (en_bias && en_amp) ? 1.0 : 0.0;

    // FEEDBACK NODE
    // SW - OUT reaches the feedback node through a capacitor and through a resistor
    // behind a DC block, (ff_cap s + ff_res wd s / (s + wb)) / (s + wd), so the loop sees
    // the inductor's ripple before OUT does.
    ff_input = sw - out;
    ff_blocked = ff_blocked + (ff_input - ff_previous) - 2.0 * PI * ff_block_hz * dt * ff_blocked;
    ff_state = ff_state + ff_cap * (ff_input - ff_previous)
             + 2.0 * PI * ff_corner_hz * dt * (ff_res * ff_blocked - ff_state);
    ff_previous = ff_input;
    error = env - out / gain - ff_state;

    // OP-AMP LOOP
    // At the current of the step before.
    if (amp_on > 0.5) begin
      gbw = at_current(gbw_hz[0], gbw_hz[1], gbw_hz[2], i_amp);
      pole1 = at_current(pole1_hz[0], pole1_hz[1], pole1_hz[2], i_amp);
      pole2 = at_current(pole2_hz[0], pole2_hz[1], pole2_hz[2], i_amp);
      stage1 = stage1 + dt * 2.0 * PI * (gbw * error - pole1 * stage1);
      stage2 = stage2 + dt * 2.0 * PI * pole2 * (stage1 - stage2);
      // the output stage saturates, so neither stage winds up past its current limits
      stage_low = out + drive_at(-isink_a);
      stage_high = out + drive_at(isource_a);
      if (stage1 < stage_low) stage1 = stage_low;
      if (stage1 > stage_high) stage1 = stage_high;
      if (stage2 < stage_low) stage2 = stage_low;
      if (stage2 > stage_high) stage2 = stage_high;
      i_amp = current_at(stage2 - out);
    end else begin
      stage1 = 0.0;
      stage2 = 0.0;
      i_amp = 0.0;
    end

    // HYSTERESIS COMPARATOR ON THE REPLICA CURRENT
    if (!(en_buck && amp_on > 0.5)) begin
      latch = 1'b0;
    end else if (i_amp > thr_p_a) begin
      latch = 1'b1;
    end else if (i_amp < -thr_n_a) begin
      latch = 1'b0;
    end
    if (latch != latch_pending) begin
      latch_pending = latch;
      t_latch = now + comp_delay_ns + drive_delay_ns;
    end
    if (t_latch >= 0.0 && now >= t_latch) begin
      t_latch = -1.0;
      if (latch_pending != latch_late) begin
        latch_late = latch_pending;
        // each switch turns off at once, the other one a dead time later
        if (latch_late) begin
          n_on = 1'b0;
          t_n_on = -1.0;
          t_p_on = now + dead_ns;
          parked = 1'b0;
        end else begin
          p_on = 1'b0;
          t_p_on = -1.0;
          t_n_on = now + dead_ns;
        end
      end
    end

    // DEAD TIME AND ZERO-CURRENT DETECTOR
    if (t_p_on >= 0.0 && now >= t_p_on) begin
      p_on = 1'b1;
      t_p_on = -1.0;
      e_supply = e_supply + e_cycle_j;
    end
    if (t_n_on >= 0.0 && now >= t_n_on) begin
      n_on = !parked;
      t_n_on = -1.0;
    end
    if (n_on && i_ind <= zcd_trip_a) begin
      n_on = 1'b0;
      parked = 1'b1;
    end
    if (!en_buck) begin
      p_on = 1'b0;
      n_on = 1'b0;
      t_p_on = -1.0;
      t_n_on = -1.0;
      latch_late = 1'b0;
      latch_pending = 1'b0;
      t_latch = -1.0;
    end

    // SWITCHING NODE
    if (p_on) sw = vdd - i_ind * ron_p_ohm;
    else if (n_on) sw = -i_ind * ron_n_ohm;
    else if (i_ind > 0.0) sw = -V_DIODE;
    else if (i_ind < 0.0) sw = vdd + V_DIODE;
    else sw = out;

    // INDUCTOR
    // With both switches off a body diode carries the current down to zero, where it stays.
    di = dt / L_BUCK * (sw - R_BUCK * i_ind - out);
    if (!p_on && !n_on && ((i_ind > 0.0 && i_ind + di < 0.0) || (i_ind < 0.0 && i_ind + di > 0.0)))
      i_ind = 0.0;
    else
      i_ind = i_ind + di;

    // OUTPUT NODE
    out = out + dt / C_LOAD * (i_amp + i_ind - out / R_LOAD);

    // SUPPLY ENERGY
    // The output stage sources from VDD and sinks into VSS. PVDD gives the inductor
    // current in the PMOS phase and takes it back through the PMOS diode.
    i_source = (i_amp > 0.0) ? i_amp : 0.0;
    p_vdd = vdd * (amp_on * iq_a + i_source);
    if (p_on) p_pvdd = vdd * i_ind;
    else if (!n_on && i_ind < 0.0) p_pvdd = vdd * i_ind;
    else p_pvdd = 0.0;
    e_supply = e_supply + dt * (p_vdd + p_pvdd);
  endtask

endmodule
