`timescale 1ns / 1ps

// two flops on the gray count, then back to binary. sampled while it
// moves, the value is the old or the new count and nothing else.
module gray_sample
  import ortus_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic [CountBits-1:0] gray,
  output logic [CountBits-1:0] count
);

  logic [CountBits-1:0] meta, held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      held <= '0;
    end else begin
      meta <= gray;
      held <= meta;
    end
  end

  assign count[CountBits-1] = held[CountBits-1];
  for (genvar i = 0; i < CountBits - 1; i++) begin : binary
    assign count[i] = count[i+1] ^ held[i];
  end

endmodule
