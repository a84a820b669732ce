`timescale 1ns / 1ps

package ortus_pkg;

  // park band, from the ff band table at the pump's middle hold level. the
  // band at the clamp must keep the output's high and low times above 150 ps.
  localparam logic [3:0] ParkDefault = 4'd4;
  localparam logic [3:0] ParkLow = 4'd0;
  localparam logic [3:0] ParkHigh = 4'd6;

  // words: five integer bits, twenty fraction bits
  localparam logic [24:0] WordLow = {5'd20, 20'd0};
  localparam logic [24:0] WordHigh = {5'd28, 20'd0};
  localparam logic [24:0] WordDefault = {5'd24, 20'd0};

  localparam logic [1:0] IcpDefault = 2'd1;

  // pump hold codes {hold1, hold0}
  localparam logic [1:0] HoldFree = 2'b00;
  localparam logic [1:0] HoldLow = 2'b01;
  localparam logic [1:0] HoldMiddle = 2'b10;
  localparam logic [1:0] HoldHigh = 2'b11;

  // sequencer states, as read in the status register
  localparam logic [3:0] StateWaitPg = 4'd0;
  localparam logic [3:0] StateBias = 4'd1;
  localparam logic [3:0] StateWaitClock = 4'd2;
  localparam logic [3:0] StateSearch = 4'd3;
  localparam logic [3:0] StateClose = 4'd4;
  localparam logic [3:0] StateLocked = 4'd5;
  localparam logic [3:0] StatePark = 4'd6;
  localparam logic [3:0] StateFail = 4'd7;

  // reference periods
  localparam int BiasPeriods = 100;
  localparam int BandSettle = 32;
  localparam int HoldSettle = 100;
  localparam int LockWindow = 64;
  localparam int RailWindows = 16;
  localparam int SettledWindows = 64;

  // wclk cycles and reference edges
  localparam int QuietCycles = 16;
  localparam int ReturnEdges = 4;

  // fdiv counter, wide enough for 4 x 56 counts in a search window
  localparam int CountBits = 10;

  // register addresses
  localparam logic [2:0] AddrWordLow = 3'd0;
  localparam logic [2:0] AddrWordHigh = 3'd1;
  localparam logic [2:0] AddrControl = 3'd2;
  localparam logic [2:0] AddrPark = 3'd3;
  localparam logic [2:0] AddrStatus = 3'd4;
  localparam logic [2:0] AddrFlags = 3'd5;
  localparam logic [2:0] AddrCount = 3'd6;

endpackage
