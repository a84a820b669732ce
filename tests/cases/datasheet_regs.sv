`timescale 1ns / 1ps

module regs
  import some_pkg::*;
(
  input  logic clk,
  input  logic [1:0] addr,
  input  logic [StateBits-1:0] state,
  input  logic ready,
  output logic [15:0] reg_rdata
);

  logic [1:0] gain;
  logic enable, fault_sticky;
  logic [15:0] setup_read;

  assign setup_read = {11'd0, enable, 2'd0, gain};

  always_comb begin
    reg_rdata = '0;
    case (addr)
      AddrSetup: reg_rdata = setup_read;
      AddrStatus: reg_rdata = {7'd0, ready, 4'd0, state};
      AddrFlags: reg_rdata = 16'(fault_sticky);
      default: ;
    endcase
  end

endmodule
