// Wake-up sequencer that releases bias, op-amp and buck in turn after EN rises.
module seq (
  input  logic clk,
  input  logic en,        // asynchronous, high is on
  output logic en_bias,
  output logic en_amp,
  output logic en_buck
);

  logic sync_first, sync_second;
  logic [3:0] count;
  logic amp_on, buck_on;

  // CLOCK GATE
  // The clock stops at one AND gate once the buck is released, so the flops idle while
  // the modulator runs. running falls just after a rising edge and rises only while EN
  // holds every flop in reset, so a plain gate makes no false edge.
  logic running, gated_clk;

  assign running   = ~buck_on;
  assign gated_clk = clk & running;

  // RELEASE SYNCHRONISER
  // EN low clears every flop at once, so power-down needs no clock edge.
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end
  end

  // CYCLE COUNTER
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      count   <= '0;
      amp_on  <= 1'b0;
      buck_on <= 1'b0;
    end else if (sync_second) begin
      count <= count + 4'd1;
      if (count == 4'd7)  amp_on  <= 1'b1;
      if (count == 4'd15) buck_on <= 1'b1;
    end
  end

  // FALLING ORDER
  // The OR chain lets en_buck fall first, then en_amp, then en_bias, by gate delay.
  assign en_buck = buck_on;
  assign en_amp  = amp_on | en_buck;
  assign en_bias = sync_second | en_amp;

endmodule
