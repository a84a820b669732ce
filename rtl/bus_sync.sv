`timescale 1ns / 1ps

// the held bus only changes while no request is open, so the destination
// captures it at least two of its cycles after it settled. paths from held
// to out are false paths for timing.
module bus_sync #(
  parameter int Width = 8,
  parameter logic [Width-1:0] ResetValue = '0
) (
  input  logic source_clk,
  input  logic source_rst_n,
  input  logic [Width-1:0] d,
  input  logic target_clk,
  input  logic target_rst_n,
  output logic [Width-1:0] q
);

  logic [Width-1:0] held;
  logic request, request_seen;
  logic acknowledge, acknowledge_seen;

  // source side
  sync_bit acknowledge_sync (
    .clk(source_clk),
    .rst_n(source_rst_n),
    .d(acknowledge),
    .q(acknowledge_seen)
  );

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      held <= ResetValue;
      request <= 1'b0;
    end else if (request == acknowledge_seen && d != held) begin
      held <= d;
      request <= ~request;
    end
  end

  // target side
  sync_bit request_sync (
    .clk(target_clk),
    .rst_n(target_rst_n),
    .d(request),
    .q(request_seen)
  );

  always_ff @(posedge target_clk or negedge target_rst_n) begin
    if (!target_rst_n) begin
      q <= ResetValue;
      acknowledge <= 1'b0;
    end else if (request_seen != acknowledge) begin
      q <= held;
      acknowledge <= request_seen;
    end
  end

endmodule
