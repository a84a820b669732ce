`timescale 1ns / 1ps

module regs
  import ortus_pkg::*;
(
  input  logic reg_clk,
  input  logic rst_n,
  input  logic reg_we,
  input  logic [2:0] reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [24:0] word,
  output logic [1:0] icp,
  output logic override_enable,
  output logic [3:0] override_band,
  output logic [3:0] park_band,
  input  logic [3:0] state,
  input  logic [3:0] band,
  input  logic [CountBits-1:0] count,
  input  logic locked,
  input  logic lor,
  input  logic lor_event,
  input  logic cal_fail,
  input  logic pg
);

  logic [15:0] low_shadow;
  logic [11:0] integer_shadow;
  logic [3:0] fraction_shadow;
  logic low_written, high_written;
  logic [31:0] requested;
  logic [24:0] clamped;
  logic word_bad, commit;
  logic lor_sticky, cal_fail_sticky, cfg_err_sticky;
  logic lor_event_last;
  logic write_low, write_high, write_control, write_park, write_flags;
  logic [3:0] park_written;
  logic park_bad;

  assign write_low = reg_we && reg_addr == AddrWordLow;
  assign write_high = reg_we && reg_addr == AddrWordHigh;
  assign write_control = reg_we && reg_addr == AddrControl;
  assign write_park = reg_we && reg_addr == AddrPark;
  assign write_flags = reg_we && reg_addr == AddrFlags;

  // a word takes two writes in either order. each half waits in its shadow,
  // and the second write checks, clamps and moves all 25 bits at once, so
  // the loop never sees half of an old word beside half of a new one.
  always_comb begin
    requested = {integer_shadow, fraction_shadow, low_shadow};
    if (write_low)
      requested[15:0] = reg_wdata;
    if (write_high)
      requested[31:16] = reg_wdata;
  end

  assign commit = write_low && high_written || write_high && low_written;
  assign word_bad = requested < 32'(WordLow) || requested > 32'(WordHigh);
  assign clamped = requested < 32'(WordLow) ? WordLow
                   : requested > 32'(WordHigh) ? WordHigh : requested[24:0];

  assign park_written = reg_wdata[3:0];
  assign park_bad = park_written > ParkHigh || park_written < ParkLow;

  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      word <= WordDefault;
      low_shadow <= WordDefault[15:0];
      integer_shadow <= 12'(WordDefault[24:20]);
      fraction_shadow <= WordDefault[19:16];
      low_written <= 1'b0;
      high_written <= 1'b0;
      icp <= IcpDefault;
      override_enable <= 1'b0;
      override_band <= '0;
      park_band <= ParkDefault;
      cfg_err_sticky <= 1'b0;
    end else begin
      if (write_low) begin
        low_shadow <= reg_wdata;
        low_written <= !commit;
      end
      if (write_high) begin
        integer_shadow <= reg_wdata[15:4];
        fraction_shadow <= reg_wdata[3:0];
        high_written <= !commit;
      end
      if (commit) begin
        word <= clamped;
        low_written <= 1'b0;
        high_written <= 1'b0;
      end

      if (write_control) begin
        icp <= reg_wdata[1:0];
        override_enable <= reg_wdata[4];
        override_band <= reg_wdata[11:8];
      end

      if (write_park)
        park_band <= park_written > ParkHigh ? ParkHigh
                     : park_written < ParkLow ? ParkLow : park_written;

      if (write_flags && reg_wdata[2])
        cfg_err_sticky <= 1'b0;
      if (commit && word_bad || write_park && park_bad)
        cfg_err_sticky <= 1'b1;
    end
  end

  // sticky flags; lor counts only when it rises after the reference had
  // been seen, which lor_event marks by toggling
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      lor_event_last <= 1'b0;
      lor_sticky <= 1'b0;
      cal_fail_sticky <= 1'b0;
    end else begin
      lor_event_last <= lor_event;
      if (write_flags && reg_wdata[0])
        lor_sticky <= 1'b0;
      if (lor_event != lor_event_last)
        lor_sticky <= 1'b1;
      if (write_flags && reg_wdata[1])
        cal_fail_sticky <= 1'b0;
      if (cal_fail)
        cal_fail_sticky <= 1'b1;
    end
  end

  // read port
  logic [15:0] word_low_read, word_high_read;

  assign word_low_read = word[15:0];
  assign word_high_read = {7'd0, word[24:16]};

  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      AddrWordLow: reg_rdata = word_low_read;
      AddrWordHigh: reg_rdata = word_high_read;
      AddrControl: reg_rdata = {4'd0, override_band, 3'd0, override_enable, 2'd0, icp};
      AddrPark: reg_rdata = {12'd0, park_band};
      AddrStatus: reg_rdata = {4'd0, pg, cal_fail, lor, locked, band, state};
      AddrFlags: reg_rdata = {13'd0, cfg_err_sticky, cal_fail_sticky, lor_sticky};
      AddrCount: reg_rdata = 16'(count);
      default: ;
    endcase
  end

endmodule
