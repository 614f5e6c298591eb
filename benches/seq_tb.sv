// Self-checking bench of the wake-up sequencer driving the modulator's model.
`timescale 1ns/1ps

module seq_tb #(
  parameter bit MODEL = 1'b1                // 0 runs the sequencer alone, with OUT and the switches held at 0
);

  localparam real PERIOD = 25.0;            // 40 MHz CLK
  localparam int BIAS_EDGE = 2;             // two-flop synchroniser
  localparam int AMP_EDGE = BIAS_EDGE + 8;
  localparam int BUCK_EDGE = BIAS_EDGE + 16;
  localparam real ENV = 0.8;
  localparam real OUT_OFF = 0.05;           // OUT in power-down, V
  localparam real OUT_SETTLE = 100.0;       // ns after en_amp falls, see BACKGROUND WATCH
  localparam real ENABLE_DELAY = 1.0;       // ns from its cause to an enable's edge
  localparam real SAMPLE = 0.5;
  localparam real TIME_LIMIT = 100000.0;

  localparam int BIAS = 0;
  localparam int AMP = 1;
  localparam int BUCK = 2;

  logic clk = 1'b0;
  logic en;
  logic clock_running = 1'b1;
  logic en_bias, en_amp, en_buck;
  real env = ENV;
  real out, i_amp, i_ind;
  logic p_on, n_on;

  seq dut (
    .clk     (clk),
    .en      (en),
    .en_bias (en_bias),
    .en_amp  (en_amp),
    .en_buck (en_buck)
  );

  if (MODEL) begin : with_model
    etsm_model model (
      .en_bias (en_bias),
      .en_amp  (en_amp),
      .en_buck (en_buck),
      .env     (env),
      .out     (out),
      .i_amp   (i_amp),
      .i_ind   (i_ind),
      .p_on    (p_on),
      .n_on    (n_on)
    );
  end else begin : without_model
    initial begin
      out = 0.0;
      i_amp = 0.0;
      i_ind = 0.0;
      p_on = 1'b0;
      n_on = 1'b0;
    end
  end

  // CLOCK
  // Stopping holds CLK at its level. It restarts on the same 12.5 ns grid, which every
  // EN edge and sample below avoids.
  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  // CHECK COUNT
  int checks = 0;
  int failures = 0;

  task automatic check(string name, bit condition, string detail);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s: %s", name, detail);
    end
  endtask

  function automatic string enable_name(int index);
    case (index)
      BIAS:    return "en_bias";
      AMP:     return "en_amp";
      default: return "en_buck";
    endcase
  endfunction

  // EDGE RECORDS
  logic [2:0] enables;
  int edges;                                // rising CLK edges since EN rose
  int clock_transitions = 0;
  real last_edge = 0.0;
  real en_fall = 0.0;
  int rises [3];
  int falls [3];
  int rise_edge [3];
  real rise_delay [3];
  real fall_time [3];

  assign enables = {en_buck, en_amp, en_bias};

  always @(posedge clk) begin
    edges++;
    last_edge = $realtime;
  end

  always @(clk) clock_transitions++;
  always @(posedge en) edges = 0;
  always @(negedge en) en_fall = $realtime;

  task automatic note_rise(int index);
    rises[index]++;
    rise_edge[index] = edges;
    rise_delay[index] = $realtime - last_edge;
  endtask

  task automatic note_fall(int index);
    falls[index]++;
    fall_time[index] = $realtime;
  endtask

  always @(posedge en_bias) note_rise(BIAS);
  always @(posedge en_amp) note_rise(AMP);
  always @(posedge en_buck) note_rise(BUCK);
  always @(negedge en_bias) note_fall(BIAS);
  always @(negedge en_amp) note_fall(AMP);
  always @(negedge en_buck) note_fall(BUCK);

  // BACKGROUND WATCH
  // Levels are sampled on a grid offset by 50 ps from every stimulus edge, and rising
  // switches once the time step's active events are done, so a model that answers an
  // enable in the same time step is not caught half-way. OUT is judged 100 ns after
  // en_amp falls, because the inductor's current runs on into the PA load through a
  // body diode once the switches open (about 60 ns from 100 mA in the typical model).
  logic watching = 1'b0;
  real amp_low_since = 0.0;
  real out_peak_off = 0.0;
  real out_peak_on = 0.0;
  int out_violations = 0;
  int switch_violations = 0;
  int unknown_violations = 0;
  int chain_violations = 0;

  always @(negedge en_amp) amp_low_since = $realtime;

  task automatic sample;
    if (!watching) return;
    if ($isunknown(enables)) unknown_violations++;
    if (en_amp === 1'b1 && out > out_peak_on) out_peak_on = out;
    if (en_amp === 1'b0 && $realtime - amp_low_since >= OUT_SETTLE && out >= OUT_OFF) begin
      out_violations++;
      if (out > out_peak_off) out_peak_off = out;
    end
    if (en_buck === 1'b0 && (p_on !== 1'b0 || n_on !== 1'b0)) switch_violations++;
  endtask

  initial begin
    #(SAMPLE / 10);
    forever begin
      sample;
      #(SAMPLE);
    end
  end

  // The chain is looked at on every change, in the middle of a time step too, because a
  // zero-delay simulation shows the falling order only as the order of its updates.
  always @(enables)
    if (watching && !$isunknown(enables) && ((en_buck && !en_amp) || (en_amp && !en_bias)))
      chain_violations++;

  int p_switchings = 0;

  always @(posedge p_on or posedge n_on) begin
    #0;
    if (watching && en_buck === 1'b0) switch_violations++;
    if (p_on === 1'b1 && en_buck === 1'b1) p_switchings++;
  end

  // SCENARIO STEPS
  string scenario;

  task automatic start(string name);
    scenario = name;
    for (int index = 0; index < 3; index++) begin
      rises[index] = 0;
      falls[index] = 0;
      rise_edge[index] = 0;
    end
  endtask

  task automatic wait_edges(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic raise_en_after_edge(real delay);
    @(posedge clk);
    #(delay) en = 1'b1;
  endtask

  task automatic stop_clock_low;
    @(negedge clk);
    #2.0 clock_running = 1'b0;
  endtask

  task automatic stop_clock_high;
    @(posedge clk);
    #2.0 clock_running = 1'b0;
  endtask

  // Expected release edge of each enable after EN rose, 0 for none.
  task automatic check_release(int bias_edge, int amp_edge, int buck_edge);
    int expected [3];
    expected[BIAS] = bias_edge;
    expected[AMP] = amp_edge;
    expected[BUCK] = buck_edge;
    for (int index = 0; index < 3; index++) begin
      if (expected[index] == 0)
        check(scenario, rises[index] == 0,
              $sformatf("%s rose at edge %0d, expected no release", enable_name(index), rise_edge[index]));
      else begin
        check(scenario, rises[index] == 1 && rise_edge[index] == expected[index],
              $sformatf("%s rose %0d times, last at edge %0d, expected once at edge %0d",
                        enable_name(index), rises[index], rise_edge[index], expected[index]));
        check(scenario, rises[index] == 0 || rise_delay[index] < ENABLE_DELAY,
              $sformatf("%s rose %0.3f ns after the last CLK edge", enable_name(index), rise_delay[index]));
      end
    end
  endtask

  // EN falls now. Every enable that was high falls within ENABLE_DELAY, en_buck before
  // en_amp and en_amp before en_bias.
  task automatic drop_en(bit clock_stopped);
    logic [2:0] previous;
    int transitions;
    previous = enables;
    transitions = clock_transitions;
    for (int index = 0; index < 3; index++) falls[index] = 0;
    en = 1'b0;
    #(2 * ENABLE_DELAY);

    check(scenario, enables === 3'b000, $sformatf("enables %b (buck, amp, bias) after EN fell", enables));
    for (int index = 0; index < 3; index++) begin
      if (previous[index])
        check(scenario, falls[index] == 1 && fall_time[index] - en_fall < ENABLE_DELAY,
              $sformatf("%s fell %0d times, %0.3f ns after EN", enable_name(index), falls[index],
                        fall_time[index] - en_fall));
    end
    if (previous[BUCK] && previous[AMP])
      check(scenario, fall_time[BUCK] <= fall_time[AMP], "en_buck fell after en_amp");
    if (previous[AMP] && previous[BIAS])
      check(scenario, fall_time[AMP] <= fall_time[BIAS], "en_amp fell after en_bias");
    if (clock_stopped)
      check(scenario, clock_transitions == transitions, "CLK moved while EN fell");
  endtask

  // EN stays low for a whole wake's length of CLK, restarted if it was stopped.
  task automatic stay_off;
    int rises_before [3];
    for (int index = 0; index < 3; index++) rises_before[index] = rises[index];
    if (!clock_running) begin
      #150;
      clock_running = 1'b1;
    end
    wait_edges(BUCK_EDGE + 4);
    for (int index = 0; index < 3; index++)
      check(scenario, rises[index] == rises_before[index],
            $sformatf("%s rose again with EN low", enable_name(index)));
  endtask

  task automatic power_down(bit clock_stopped);
    drop_en(clock_stopped);
    stay_off;
  endtask

  task automatic finish_scenario;
    check(scenario, unknown_violations == 0,
          $sformatf("enables unknown at %0d samples", unknown_violations));
    check(scenario, chain_violations == 0,
          $sformatf("en_buck high without en_amp, or en_amp without en_bias, at %0d changes", chain_violations));
    if (MODEL) begin
      check(scenario, out_violations == 0,
            $sformatf("OUT at or above %0.3f V with en_amp low at %0d samples, peak %0.3f V",
                      OUT_OFF, out_violations, out_peak_off));
      check(scenario, switch_violations == 0,
            $sformatf("p_on or n_on not 0 with en_buck low at %0d points", switch_violations));
    end
    out_violations = 0;
    switch_violations = 0;
    unknown_violations = 0;
    chain_violations = 0;
    out_peak_off = 0.0;
    out_peak_on = 0.0;
    p_switchings = 0;
  endtask

  // SCENARIOS
  initial begin
    #1.0 en = 1'b0;
    #1.0 watching = 1'b1;
    wait_edges(4);

    start("wake");
    raise_en_after_edge(7.3);
    wait_edges(BUCK_EDGE + 4);
    check_release(BIAS_EDGE, AMP_EDGE, BUCK_EDGE);
    #300;
    if (MODEL) begin
      check(scenario, out_peak_on >= ENV,
            $sformatf("OUT peaked at %0.3f V with en_amp high, expected at least %0.3f V", out_peak_on, ENV));
      check(scenario, p_switchings > 0, "p_on never rose with en_buck high");
    end
    @(posedge clk);
    #11.1 power_down(0);
    finish_scenario;

    start("wake with EN just before an edge, falling with CLK stopped low");
    raise_en_after_edge(23.8);
    wait_edges(BUCK_EDGE + 4);
    check_release(BIAS_EDGE, AMP_EDGE, BUCK_EDGE);
    stop_clock_low;
    #100 power_down(1);
    finish_scenario;

    start("EN glitch between two edges");
    raise_en_after_edge(5.1);
    #10.0 power_down(0);
    check_release(0, 0, 0);
    finish_scenario;

    start("EN glitch over one edge");
    raise_en_after_edge(20.2);
    #15.0 power_down(0);
    check_release(0, 0, 0);
    finish_scenario;

    // Two edges pass the synchroniser, so en_bias is released and cleared with EN.
    start("EN glitch over two edges");
    raise_en_after_edge(20.2);
    #40.0 power_down(0);
    check_release(BIAS_EDGE, 0, 0);
    finish_scenario;

    start("EN falling before en_amp");
    raise_en_after_edge(7.3);
    wait_edges(AMP_EDGE - 5);
    #9.9 power_down(0);
    check_release(BIAS_EDGE, 0, 0);
    finish_scenario;

    start("EN falling between en_amp and en_buck");
    raise_en_after_edge(7.3);
    wait_edges(AMP_EDGE + 4);
    #9.9 power_down(0);
    check_release(BIAS_EDGE, AMP_EDGE, 0);
    finish_scenario;

    start("EN falling between en_amp and en_buck with CLK stopped low");
    raise_en_after_edge(7.3);
    wait_edges(AMP_EDGE + 4);
    stop_clock_low;
    #50 power_down(1);
    check_release(BIAS_EDGE, AMP_EDGE, 0);
    finish_scenario;

    start("CLK stopped low before EN rises, EN falling with CLK stopped high");
    stop_clock_low;
    #100 en = 1'b1;
    #300;
    check_release(0, 0, 0);
    clock_running = 1'b1;
    wait_edges(BUCK_EDGE + 4);
    check_release(BIAS_EDGE, AMP_EDGE, BUCK_EDGE);
    stop_clock_high;
    #100 power_down(1);
    finish_scenario;

    start("CLK stopped high before EN rises");
    stop_clock_high;
    #100 en = 1'b1;
    #300;
    check_release(0, 0, 0);
    clock_running = 1'b1;
    wait_edges(BUCK_EDGE + 4);
    check_release(BIAS_EDGE, AMP_EDGE, BUCK_EDGE);
    @(posedge clk);
    #16.6 power_down(0);
    finish_scenario;

    // A low pulse on EN clears everything at once, and the wake starts again.
    start("EN low glitch after the wake");
    raise_en_after_edge(7.3);
    wait_edges(BUCK_EDGE + 4);
    check_release(BIAS_EDGE, AMP_EDGE, BUCK_EDGE);
    @(posedge clk);
    fork
      #4.4 drop_en(0);
      #7.4 en = 1'b1;
    join
    finish_scenario;

    start("wake after the EN low glitch, falling with CLK stopped low");
    wait_edges(BUCK_EDGE + 4);
    check_release(BIAS_EDGE, AMP_EDGE, BUCK_EDGE);
    stop_clock_low;
    #100 power_down(1);
    finish_scenario;

    $display("seq_tb: %0d checks, %0d failed", checks, failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $display("seq_tb: stopped at the time limit of %0.0f ns", TIME_LIMIT);
    $finish;
  end

endmodule
