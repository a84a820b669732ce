`timescale 1ns / 1ps

module ortus_logic
  import ortus_pkg::*;
(
  input  logic rst_n,
  input  logic \ref ,
  input  logic fdiv,
  input  logic wclk,
  input  logic pg,
  input  logic up,
  input  logic dn,
  input  logic reg_clk,
  input  logic reg_we,
  input  logic [2:0] reg_addr,
  input  logic [15:0] reg_wdata,
  output logic ldo_en,
  output logic pfd_en,
  output logic [3:0] band,
  output logic [1:0] icp,
  output logic [1:0] hold,
  output logic [4:0] n,
  output logic locked,
  output logic lor,
  output logic cal_fail,
  output logic [15:0] reg_rdata
);

  localparam int SettingBits = 25 + 1 + 4 + 2 + 4;
  localparam int StatusBits = 4 + 4 + CountBits;

  // the regulator starts from reset alone, so a missing reference is still flagged
  assign ldo_en = rst_n;

  // the port keeps the name ref, a keyword in SystemVerilog, by escaping it
  logic ref_clk;

  assign ref_clk = \ref ;

  // resets
  logic ref_rst_n, fdiv_rst_n, wclk_rst_n, reg_rst_n;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .sync_rst_n(ref_rst_n));
  reset_sync fdiv_reset (.clk(fdiv), .rst_n(rst_n), .sync_rst_n(fdiv_rst_n));
  reset_sync wclk_reset (.clk(wclk), .rst_n(rst_n), .sync_rst_n(wclk_rst_n));
  reset_sync reg_reset (.clk(reg_clk), .rst_n(rst_n), .sync_rst_n(reg_rst_n));

  // settings from the register port
  logic [24:0] reg_word, ref_word, fdiv_word;
  logic [1:0] reg_icp, ref_icp;
  logic reg_override_enable, ref_override_enable;
  logic [3:0] reg_override_band, ref_override_band;
  logic [3:0] reg_park_band, ref_park_band;

  bus_sync #(
    .Width(SettingBits),
    .ResetValue({WordDefault, 1'b0, 4'd0, IcpDefault, ParkDefault})
  ) settings_to_ref (
    .source_clk(reg_clk),
    .source_rst_n(reg_rst_n),
    .d({reg_word, reg_override_enable, reg_override_band, reg_icp, reg_park_band}),
    .target_clk(ref_clk),
    .target_rst_n(ref_rst_n),
    .q({ref_word, ref_override_enable, ref_override_band, ref_icp, ref_park_band})
  );

  bus_sync #(
    .Width(25),
    .ResetValue(WordDefault)
  ) word_to_fdiv (
    .source_clk(reg_clk),
    .source_rst_n(reg_rst_n),
    .d(reg_word),
    .target_clk(fdiv),
    .target_rst_n(fdiv_rst_n),
    .q(fdiv_word)
  );

  // fdiv count, read in gray code on both reference edges
  logic [CountBits-1:0] gray;

  gray_count counter (.clk(fdiv), .rst_n(fdiv_rst_n), .gray(gray));

  // loss of reference
  logic ref_half, lor_event;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      ref_half <= 1'b0;
    else
      ref_half <= ~ref_half;
  end

  lordet lost_reference (
    .wclk(wclk),
    .rst_n(wclk_rst_n),
    .ref_half(ref_half),
    .lor(lor),
    .lor_event(lor_event)
  );

  // sequencer and band search
  logic pg_ref, lost;
  logic search_start, long_settle, search_done, search_fail, railed;
  logic [3:0] search_band, seq_band;
  logic [1:0] search_hold, seq_hold;
  logic [3:0] state;
  logic seq_pfd_en, searching, closed, judging, lock_seen;
  logic [CountBits-1:0] search_count, lock_count;

  sync_bit pg_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(pg), .q(pg_ref));
  sync_bit #(.ResetValue(1'b1)) lor_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(lor), .q(lost));

  seq sequencer (
    .ref_clk(ref_clk),
    .rst_n(ref_rst_n),
    .pg(pg_ref),
    .lost(lost),
    .word(ref_word),
    .override_enable(ref_override_enable),
    .override_band(ref_override_band),
    .park_band(ref_park_band),
    .search_start(search_start),
    .long_settle(long_settle),
    .search_done(search_done),
    .search_fail(search_fail),
    .search_band(search_band),
    .search_hold(search_hold),
    .railed(railed),
    .locked(lock_seen),
    .state(state),
    .band(seq_band),
    .hold(seq_hold),
    .pfd_en(seq_pfd_en),
    .searching(searching),
    .closed(closed),
    .cal_fail(cal_fail)
  );

  fcount search (
    .ref_clk(ref_clk),
    .rst_n(ref_rst_n),
    .gray(gray),
    .start(search_start),
    .long_settle(long_settle),
    .word(ref_word),
    .override_enable(ref_override_enable),
    .override_band(ref_override_band),
    .done(search_done),
    .fail(search_fail),
    .band(search_band),
    .hold(search_hold),
    .last_count(search_count),
    .watch(judging),
    .locked(lock_seen),
    .railed(railed)
  );

  lockdet lock_detector (
    .ref_clk(ref_clk),
    .rst_n(ref_rst_n),
    .lor(lor),
    .enable(judging),
    .gray(gray),
    .up(up),
    .dn(dn),
    .locked(lock_seen),
    .last_count(lock_count)
  );

  // lock is judged while closed, and no longer once calibration failed
  assign judging = closed && state != ortus_pkg::StateFail;

  // lor acts at once, without the reference. the park band comes straight
  // from the register, so a band written while the reference is missing
  // still reaches the oscillator.
  assign band = lor ? reg_park_band : seq_band;
  assign hold = lor ? HoldMiddle : seq_hold;
  assign pfd_en = seq_pfd_en & ~lor;
  assign locked = lock_seen & ~lor;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      icp <= IcpDefault;
    else
      icp <= ref_icp;
  end

  // modulus: N_s = 16 + 4 floor((W - 16) / 4) with no phase step while
  // searching, else the modulator, held in reset until the loop closes
  logic searching_fdiv, mash_run_n;
  logic [4:0] mash_n;

  sync_bit #(.ResetValue(1'b1)) searching_sync (
    .clk(fdiv),
    .rst_n(fdiv_rst_n),
    .d(searching),
    .q(searching_fdiv)
  );

  always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
    if (!fdiv_rst_n)
      mash_run_n <= 1'b0;
    else
      mash_run_n <= ~searching_fdiv;
  end

  mash2 modulator (
    .clk(fdiv),
    .rst_n(mash_run_n),
    .word(fdiv_word),
    .load(1'b0),
    .preset('0),
    .n(mash_n)
  );

  always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
    if (!fdiv_rst_n)
      n <= {1'b1, WordDefault[23:22], 2'b00};
    else if (searching_fdiv)
      n <= {1'b1, fdiv_word[23:22], 2'b00};
    else
      n <= mash_n;
  end

  // status into the register clock
  logic [3:0] reg_state, reg_band;
  logic [CountBits-1:0] reg_count;
  logic reg_locked, reg_lor, reg_lor_event, reg_cal_fail, reg_pg;

  bus_sync #(
    .Width(StatusBits),
    .ResetValue('0)
  ) status_to_reg (
    .source_clk(ref_clk),
    .source_rst_n(ref_rst_n),
    .d({state, seq_band, search_count}),
    .target_clk(reg_clk),
    .target_rst_n(reg_rst_n),
    .q({reg_state, reg_band, reg_count})
  );

  sync_bit locked_sync (.clk(reg_clk), .rst_n(reg_rst_n), .d(locked), .q(reg_locked));
  sync_bit #(.ResetValue(1'b1)) lor_reg_sync (.clk(reg_clk), .rst_n(reg_rst_n), .d(lor), .q(reg_lor));
  sync_bit lor_event_sync (.clk(reg_clk), .rst_n(reg_rst_n), .d(lor_event), .q(reg_lor_event));
  sync_bit cal_fail_sync (.clk(reg_clk), .rst_n(reg_rst_n), .d(cal_fail), .q(reg_cal_fail));
  sync_bit pg_reg_sync (.clk(reg_clk), .rst_n(reg_rst_n), .d(pg), .q(reg_pg));

  regs registers (
    .reg_clk(reg_clk),
    .rst_n(reg_rst_n),
    .reg_we(reg_we),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .word(reg_word),
    .icp(reg_icp),
    .override_enable(reg_override_enable),
    .override_band(reg_override_band),
    .park_band(reg_park_band),
    .state(reg_state),
    .band(reg_band),
    .count(reg_count),
    .locked(reg_locked),
    .lor(reg_lor),
    .lor_event(reg_lor_event),
    .cal_fail(reg_cal_fail),
    .pg(reg_pg)
  );

endmodule
