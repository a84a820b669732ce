`timescale 1ns / 1ps

module lordet
  import ortus_pkg::*;
(
  input  logic wclk,
  input  logic rst_n,
  input  logic ref_half,
  output logic lor,
  output logic lor_event
);

  logic [2:0] seen;
  logic change;
  logic [$clog2(QuietCycles+1)-1:0] quiet;
  logic [$clog2(ReturnEdges+1)-1:0] edges;

  // ref/2 toggle into wclk, third flop for the change
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      seen <= '0;
    else
      seen <= {seen[1:0], ref_half};
  end

  assign change = seen[2] ^ seen[1];

  // lor is held from reset until the reference has shown its edges, so a
  // reference that is missing at reset release is flagged as well
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      quiet <= '0;
      edges <= '0;
      lor <= 1'b1;
      lor_event <= 1'b0;
    end else if (change) begin
      quiet <= '0;
      if (edges != ReturnEdges)
        edges <= edges + 1'b1;
      if (edges == ReturnEdges - 1)
        lor <= 1'b0;
    end else if (quiet == QuietCycles - 1) begin
      quiet <= '0;
      edges <= '0;
      if (!lor)
        lor_event <= ~lor_event;
      lor <= 1'b1;
    end else begin
      quiet <= quiet + 1'b1;
    end
  end

endmodule
