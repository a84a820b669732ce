`timescale 1ps / 1ps

module mash2_cosim (
  input  logic clk,
  input  logic rst_n,
  output logic [4:0] n
);

  import mash2_pkg::*;

  // default 24.37 with round(0.37 * 2^20) = 387973
  logic [24:0] word = {5'd24, 20'd387973};
  real requested;

  logic clock = 1'b0;
  logic reset_n = 1'b1;
  logic power_on_n = 1'b1;
  logic started = 1'b0;
  logic primed;
  state_t image;

  // an adc_bridge sends X while its input sits between in_low and in_high,
  // and 0 to X to 1 would clock twice. only known levels pass, and only
  // from a procedural block, because a continuous select glitches on X.
  always @(clk) begin
    if (clk === 1'b1)
      clock = 1'b1;
    else if (clk === 1'b0)
      clock = 1'b0;
  end

  // a reset that is low from time zero gives no edge, so the flops get a
  // power-on pulse of their own from 1 ps to 2 ps. after it an unknown
  // rst_n counts as asserted.
  initial begin
    #1 power_on_n = 1'b0;
    #1 started = 1'b1;
  end
  always @(rst_n or started or power_on_n)
    reset_n = started ? rst_n === 1'b1 : power_on_n;

  // an extra sim_args entry such as "+word=20.5" picks another word, and "+sample=2" starts
  // the sequence at that sample of the plain modulator
  int sample = 0;

  initial begin
    if ($value$plusargs("word=%f", requested))
      word = {5'($rtoi($floor(requested))),
              20'($rtoi((requested - $floor(requested)) * 1048576.0 + 0.5))};
    void'($value$plusargs("sample=%d", sample));
    image = preset_image(word, sample);
  end

  // load on the first edge after reset
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      primed <= 1'b0;
    else
      primed <= 1'b1;
  end

  mash2 modulator (
    .clk(clock),
    .rst_n(reset_n),
    .word(word),
    .load(!primed),
    .preset(image),
    .n(n)
  );

endmodule
