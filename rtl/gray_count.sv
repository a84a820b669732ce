`timescale 1ns / 1ps

module gray_count
  import ortus_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  output logic [CountBits-1:0] gray
);

  logic [CountBits-1:0] count, next;

  assign next = count + 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= next;
      gray <= next ^ (next >> 1);
    end
  end

endmodule
