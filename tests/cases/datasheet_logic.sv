`timescale 1ns / 1ps

module logic_top
  import some_pkg::*;
(
  input  logic rst_n,
  input  logic \ref ,
  input  logic [2:0] addr,
  output logic en,
  output logic [15:0] rdata
);

  assign en = rst_n;

endmodule
