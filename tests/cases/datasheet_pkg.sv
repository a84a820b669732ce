`timescale 1ns / 1ps

package some_pkg;

  localparam logic [1:0] GainDefault = 2'd1;
  localparam logic [7:0] Both = {4'd2, 4'hf};
  localparam int StateBits = 4;

  localparam logic [1:0] AddrSetup = 2'd0;
  localparam logic [1:0] AddrStatus = 2'd1;
  localparam logic [1:0] AddrFlags = 2'd2;

endpackage
