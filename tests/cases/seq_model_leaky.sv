// Stand-in of the modulator model that keeps OUT up and switches once with its enables low.
`timescale 1ns/1ps

module etsm_model (
  input  logic en_bias,
  input  logic en_amp,
  input  logic en_buck,
  input  real  env,
  output real  out,
  output real  i_amp,
  output real  i_ind,
  output logic p_on,
  output logic n_on
);

  string path;

  initial begin
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params");
    out = 0.0;
    i_amp = 0.0;
    i_ind = 0.0;
    p_on = 1'b0;
    n_on = 1'b0;
  end

  always #0.1 out = en_amp === 1'b1 ? out + 0.02 * (2.0 * env - out) : out;

  always #20.0
    if (en_buck === 1'b1) begin
      p_on = ~p_on;
      n_on = ~p_on;
    end

  always @(en_buck)
    if (en_buck !== 1'b1) begin
      p_on = 1'b0;
      n_on = 1'b0;
    end

  initial begin
    #60.0 p_on = 1'b1;
    #5.0 p_on = 1'b0;
  end

endmodule
