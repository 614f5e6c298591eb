// Reset test of the wake-up sequencer from its unknown power-up state.
`timescale 1ns/1ps

module seq_reset_tb;

  localparam real PERIOD = 25.0;            // 40 MHz CLK
  localparam int RUN_EDGES = 40;            // longer than a whole wake

  logic clk = 1'b0;
  logic en;                                 // unknown until it rises
  logic clock_running = 1'b0;
  logic en_bias, en_amp, en_buck;
  logic [2:0] enables;
  string stop_level;
  int checks = 0;
  int failures = 0;
  int reset_unknowns;

  seq dut (
    .clk     (clk),
    .en      (en),
    .en_bias (en_bias),
    .en_amp  (en_amp),
    .en_buck (en_buck)
  );

  assign enables = {en_buck, en_amp, en_bias};

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  task automatic check(string name, bit condition);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s: en_bias %b, en_amp %b, en_buck %b", name, en_bias, en_amp, en_buck);
    end
  endtask

  function automatic int unknowns;
    int count = 0;
    for (int index = 0; index < 3; index++)
      if ($isunknown(enables[index])) count++;
    return count;
  endfunction

  initial begin
    stop_level = $test$plusargs("clock_stopped_high") ? "high" : "low";

    // POWER-UP
    // No flop has an initial value. A known output here would mean that the test
    // cannot show what EN's fall clears.
    #20.0;
    check("every enable known at power-up", unknowns() > 0);

    // EN HIGH, CLK RUNNING
    #0.3 en = 1'b1;
    clock_running = 1'b1;
    repeat (RUN_EDGES) @(posedge clk);
    $display("after %0d CLK edges with EN high: en_bias %b, en_amp %b, en_buck %b",
             RUN_EDGES, en_bias, en_amp, en_buck);

    // EN FALLING, CLK STOPPED
    if (stop_level == "high") @(posedge clk);
    else @(negedge clk);
    #2.0 clock_running = 1'b0;
    #50.3 en = 1'b0;
    #10.0;
    reset_unknowns = unknowns();
    check("not every enable 0 after EN fell", enables === 3'b000);
    #500.0;
    check("not every enable 0 500 ns after EN fell", enables === 3'b000);

    $display("seq_reset_tb: CLK stopped %s, %0d checks, %0d failed, %0d unknown after EN fell",
             stop_level, checks, failures, reset_unknowns);
    $finish;
  end

endmodule
