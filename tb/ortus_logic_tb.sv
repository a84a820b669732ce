`timescale 1ns / 1ps

module ortus_logic_tb;

  import ortus_pkg::*;

  logic rst_n;
  logic ref_clk, fdiv, wclk, pg, up, dn;
  logic reg_clk = 1'b0;
  logic reg_we = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic ldo_en, pfd_en, locked, lor, cal_fail;
  logic [3:0] band;
  logic [1:0] icp, hold;
  logic [4:0] n;
  logic [15:0] reg_rdata;

  real reg_period = 21.37;
  int passed = 0;
  int failed = 0;
  string cases = "/work/none";

  ortus_logic dut (
    .rst_n(rst_n),
    .\ref (ref_clk),
    .fdiv(fdiv),
    .wclk(wclk),
    .pg(pg),
    .up(up),
    .dn(dn),
    .reg_clk(reg_clk),
    .reg_we(reg_we),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .ldo_en(ldo_en),
    .pfd_en(pfd_en),
    .band(band),
    .icp(icp),
    .hold(hold),
    .n(n),
    .locked(locked),
    .lor(lor),
    .cal_fail(cal_fail),
    .reg_rdata(reg_rdata)
  );

  loop_env env (
    .ref_clk(ref_clk),
    .fdiv(fdiv),
    .wclk(wclk),
    .pg(pg),
    .up(up),
    .dn(dn),
    .ldo_en(ldo_en),
    .pfd_en(pfd_en),
    .band(band),
    .icp(icp),
    .hold(hold),
    .n(n)
  );

  // register clock with no relation to the reference
  always #(reg_period / 2.0) reg_clk = ~reg_clk;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("pass  %s", what);
    end else begin
      failed++;
      $display("FAIL  %s", what);
    end
  endtask

  // register port
  task automatic reg_write(input logic [2:0] address, input logic [15:0] data);
    @(negedge reg_clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge reg_clk);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [2:0] address, output logic [15:0] data);
    @(negedge reg_clk);
    reg_addr = address;
    @(posedge reg_clk);
    data = reg_rdata;
  endtask

  function automatic logic [24:0] word_bits(input real value);
    int whole;
    whole = $rtoi($floor(value));
    return {5'(whole), 20'($rtoi((value - whole) * 1048576.0 + 0.5))};
  endfunction

  function automatic logic [15:0] high_half(input real value);
    logic [24:0] bits;
    int whole;
    whole = $rtoi($floor(value));
    bits = word_bits(value);
    return {12'(whole), bits[19:16]};
  endfunction

  task automatic write_word(input real value);
    logic [24:0] bits;
    bits = word_bits(value);
    reg_write(AddrWordLow, bits[15:0]);
    reg_write(AddrWordHigh, high_half(value));
  endtask

  // wait for a level with a limit in reference periods
  task automatic wait_for_lock(input int periods, output bit ok);
    ok = 1'b0;
    for (int i = 0; i < periods && !ok; i++) begin
      #10;
      ok = locked === 1'b1;
    end
  endtask

  task automatic restart(input string bands, input real word, input real offset);
    env.load_table({cases, "/placed_", bands, ".txt"});
    env.word = word;
    env.offset = offset;
    env.reference_on = 1'b1;
    env.wclk_period_forced = 0.0;
    rst_n = 1'b0;
    #173.3;
    rst_n = 1'b1;

    // the register port leaves reset two of its own cycles later
    #(3.0 * reg_period);
    if (word != 24.0)
      write_word(word);
  endtask

  // mean modulus over a number of fdiv cycles
  task automatic mean_modulus(input int cycles, output real mean);
    longint sum = 0;
    for (int i = 0; i < cycles; i++) begin
      @(posedge fdiv);
      #1;
      sum += n;
    end
    mean = real'(sum) / cycles;
  endtask

  // watchers
  int lor_rises = 0;
  int locked_falls = 0;

  always @(posedge lor) lor_rises++;
  always @(negedge locked) locked_falls++;

  // end-band recounts, vc held at the low or the high end
  int low_recounts = 0;
  int high_recounts = 0;

  always @(hold) begin
    if (hold === HoldLow) low_recounts++;
    if (hold === HoldHigh) high_recounts++;
  end

  // status read back
  task automatic read_status(output logic [3:0] state, output logic [3:0] status_band,
                             output bit is_locked, output bit is_lor, output bit is_fail);
    logic [15:0] data;
    reg_read(AddrStatus, data);
    state = data[3:0];
    status_band = data[7:4];
    is_locked = data[8];
    is_lor = data[9];
    is_fail = data[10];
  endtask

  // cases

  task automatic start_up(input string bands, input real word, input string name);
    bit ok;
    real start, mean, needed;
    logic [3:0] state, status_band;
    bit is_locked, is_lor, is_fail;
    logic [15:0] flags;

    restart(bands, word, 0.0);
    start = $realtime;
    wait_for_lock(4000, ok);
    check(ok, $sformatf("%s: locked within 40 us of reset release (%.1f us)", name,
                        ($realtime - start) / 1000.0));
    needed = env.vc_needed(band);
    check(needed >= env.vc_low() && needed <= env.vc_high(),
          $sformatf("%s: band %0d reaches the word with vc %.3f V", name, band, needed));
    check(cal_fail === 1'b0 && lor === 1'b0 && pfd_en === 1'b1 && hold === HoldFree,
          $sformatf("%s: loop closed, no lor, no cal_fail", name));
    mean_modulus(4096, mean);
    check(mean - word < 1e-3 && word - mean < 1e-3,
          $sformatf("%s: mean modulus %.5f against %.5f", name, mean, word));
    read_status(state, status_band, is_locked, is_lor, is_fail);
    check(state == StateLocked && status_band == band && is_locked && !is_lor && !is_fail,
          $sformatf("%s: status reads state %0d, band %0d, locked %0d", name, state,
                    status_band, is_locked));
    reg_read(AddrFlags, flags);
    check(flags == 16'd0, $sformatf("%s: no sticky flag after start-up (%h)", name, flags));
  endtask

  real offsets [3] = '{-0.3, 0.0, 0.3};

  // R4: long lock with the modulator's dither and fixed phase offsets
  task automatic long_lock(input real word);
    bit ok;
    int rises, falls, slips;
    restart("typical", word, 0.0);
    wait_for_lock(4000, ok);
    check(ok, $sformatf("long lock %.2f: locked", word));
    foreach (offsets[i]) begin
      env.offset = offsets[i];
      #500;
      rises = lor_rises;
      falls = locked_falls;
      slips = env.slips;
      #100000;
      check(lor_rises == rises && locked_falls == falls && locked === 1'b1
            && env.slips == slips && env.phase_locked,
            $sformatf("long lock %.2f, offset %+.1f ns: 10000 periods, %0d lor, %0d drops of locked",
                      word, offsets[i], lor_rises - rises, locked_falls - falls));
    end
  endtask

  // loss and return of the reference, R6
  task automatic lose_reference(input real stop_periods, input real wclk_period, input string name);
    real stopped, flagged, periods;
    int wclk_edges;
    bit ok;
    logic [3:0] state, status_band;
    bit is_locked, is_lor, is_fail;
    logic [15:0] flags;

    @(posedge ref_clk);
    wclk_edges = 0;
    fork
      begin : count_wclk
        forever @(posedge wclk) wclk_edges++;
      end
    join_none
    #1;
    env.reference_on = 1'b0;
    stopped = env.last_ref_rise;
    env.wclk_period_forced = wclk_period;
    wait (lor === 1'b1);
    flagged = $realtime;
    disable count_wclk;
    periods = (flagged - stopped) / 10.0;
    $display("lor_flag_periods = %.2f", periods);
    check(periods <= 16.0, $sformatf("%s: lor raised %.2f periods after the last edge", name, periods));

    // with wclk forced, lor comes 18 or 19 wclk edges after the toggle: two
    // synchroniser flops, one for the change, then 16 quiet cycles. edges are
    // counted, because those before the forced rate takes over are shorter
    if (wclk_period > 0.0)
      check(wclk_edges >= 18 && wclk_edges <= 19,
            $sformatf("%s: lor after %0d wclk edges (%.2f forced periods), 18 to 19 expected",
                      name, wclk_edges, (flagged - stopped) / wclk_period));
    #1;
    check(locked === 1'b0 && pfd_en === 1'b0 && hold === HoldMiddle && band == dut.reg_park_band,
          $sformatf("%s: locked low, pump held mid, detector off, park band %0d", name, band));

    // status is still read with no reference, once it crossed into reg_clk
    #(3.0 * reg_period);
    read_status(state, status_band, is_locked, is_lor, is_fail);
    check(is_lor && !is_locked, $sformatf("%s: status reads lor without the reference", name));

    #(stop_periods * 10.0 - (flagged - stopped) + 1);
    env.wclk_period_forced = 0.0;
    env.reference_on = 1'b1;
    wait (lor === 1'b0);
    reg_read(AddrFlags, flags);
    check(flags[0], $sformatf("%s: sticky lor read after the return", name));
    reg_write(AddrFlags, 16'h0001);
    reg_read(AddrFlags, flags);
    check(!flags[0], $sformatf("%s: writing 1 clears sticky lor", name));
    wait_for_lock(4000, ok);
    check(ok, $sformatf("%s: locked again after the return", name));
  endtask

  // word changes, each followed by a new search and lock
  task automatic word_changes();
    bit ok;
    real mean;
    real words [2] = '{21.3, 27.9};
    foreach (words[i]) begin
      env.word = words[i];
      write_word(words[i]);
      #2000;
      wait_for_lock(4000, ok);
      mean_modulus(4096, mean);
      check(ok && mean - words[i] < 1e-3 && words[i] - mean < 1e-3 && !cal_fail,
            $sformatf("word change to %.2f: locked again, mean modulus %.5f", words[i], mean));
    end
  endtask

  // S4: a two-write change in either order moves the whole word at once
  logic [24:0] seen_words [$];

  always @(dut.ref_word) seen_words.push_back(dut.ref_word);

  task automatic two_writes(input real from, input real to, input bit high_first);
    logic [24:0] bits;
    logic [15:0] low, high, flags;
    string order;
    bit ok;
    order = high_first ? "high then low" : "low then high";
    bits = word_bits(to);
    reg_write(AddrFlags, 16'h0007);
    #200;
    seen_words.delete();
    env.word = to;
    if (high_first) begin
      reg_write(AddrWordHigh, high_half(to));
      #300;
      reg_read(AddrWordHigh, high);
      check(high == {7'd0, word_bits(from) >> 16},
            $sformatf("%.2f to %.2f, %s: the first write alone changes nothing", from, to, order));
      reg_write(AddrWordLow, bits[15:0]);
    end else begin
      reg_write(AddrWordLow, bits[15:0]);
      #300;
      reg_read(AddrWordLow, low);
      check(low == (word_bits(from) & 16'hffff),
            $sformatf("%.2f to %.2f, %s: the first write alone changes nothing", from, to, order));
      reg_write(AddrWordHigh, high_half(to));
    end
    #300;
    reg_read(AddrWordLow, low);
    reg_read(AddrWordHigh, high);
    reg_read(AddrFlags, flags);
    check({high[8:0], low} == bits && !flags[2] && seen_words.size() == 1 && seen_words[0] == bits,
          $sformatf("%.2f to %.2f, %s: one move to %h, cfg_err %0d, %0d words seen", from, to,
                    order, {high[8:0], low}, flags[2], seen_words.size()));
    wait_for_lock(4000, ok);
    check(ok, $sformatf("%.2f to %.2f, %s: locked", from, to, order));
  endtask

  // R7: clamped settings and read-only addresses
  task automatic clamps();
    logic [15:0] data, low, flags;
    reg_write(AddrFlags, 16'h0007);
    reg_write(AddrPark, 16'd15);
    reg_read(AddrPark, data);
    reg_read(AddrFlags, flags);
    check(data == 16'(ParkHigh) && flags[2],
          $sformatf("park band 15 reads back %0d with cfg_err %0d", data, flags[2]));
    reg_write(AddrFlags, 16'h0004);
    reg_read(AddrFlags, flags);
    check(!flags[2], "writing 1 clears cfg_err");
    reg_write(AddrPark, 16'(ParkHigh));
    reg_read(AddrFlags, flags);
    check(!flags[2], "a park band at its clamp sets no cfg_err");

    env.word = 28.0;
    write_word(30.0);
    reg_read(AddrWordHigh, data);
    reg_read(AddrFlags, flags);
    check(data == 16'h01c0 && flags[2], $sformatf("word 30.0 reads back %h with cfg_err %0d", data, flags[2]));
    reg_write(AddrFlags, 16'h0004);
    env.word = 20.0;
    write_word(19.5);
    reg_read(AddrWordHigh, data);
    reg_read(AddrWordLow, low);
    reg_read(AddrFlags, flags);
    check(data == 16'h0140 && low == 16'd0 && flags[2],
          $sformatf("word 19.5 reads back %h%h with cfg_err %0d", data, low, flags[2]));
    reg_write(AddrFlags, 16'h0004);
    env.word = 28.0;
    write_word(28.0 + 1.0 / 1048576.0);
    reg_read(AddrWordLow, data);
    reg_read(AddrFlags, flags);
    check(data == 16'd0 && flags[2], "word one lsb above 28.0 clamps with cfg_err");
    reg_write(AddrFlags, 16'h0004);

    // read-only addresses ignore writes
    reg_write(AddrStatus, 16'hffff);
    reg_write(AddrCount, 16'hffff);
    reg_write(3'd7, 16'hffff);
    reg_read(AddrPark, data);
    reg_read(AddrFlags, flags);
    check(data == 16'(ParkHigh) && flags == 16'd0 && dut.reg_word == word_bits(28.0)
          && dut.registers.icp == IcpDefault,
          "writes to status, count and address 7 change nothing");
    reg_read(3'd7, data);
    check(data == 16'd0, "address 7 reads 0");
  endtask

  // R3 and cal_fail
  task automatic must_fail(input string bands, input real word, input int periods, input string name);
    bit ok;
    logic [15:0] flags;
    logic [3:0] state, status_band;
    bit is_locked, is_lor, is_fail;
    real start;
    restart(bands, word, 0.0);
    start = $realtime;
    ok = 1'b0;
    for (int i = 0; i < periods && !ok; i++) begin
      #10;
      ok = cal_fail === 1'b1;
    end
    check(ok, $sformatf("%s: cal_fail raised %.1f us after reset release", name,
                        ($realtime - start) / 1000.0));
    #1000;
    read_status(state, status_band, is_locked, is_lor, is_fail);
    reg_read(AddrFlags, flags);
    check(flags[1] && is_fail && state == StateFail && !is_locked,
          $sformatf("%s: status reads state %0d, sticky cal_fail %0d", name, state, flags[1]));
  endtask

  // S3: the reference missing at reset release, or lost soon after it
  task automatic reference_missing(input real lost_after, input string name);
    bit ok, held;
    logic [3:0] state, status_band;
    bit is_locked, is_lor, is_fail;
    env.load_table({cases, "/placed_typical.txt"});
    env.word = 24.0;
    env.offset = 0.0;
    env.wclk_period_forced = 0.0;
    env.reference_on = lost_after > 0.0;
    rst_n = 1'b0;
    #173.3;
    rst_n = 1'b1;
    if (lost_after > 0.0) begin
      #(lost_after);
      env.reference_on = 1'b0;
    end
    check(ldo_en === 1'b1, $sformatf("%s: regulator enabled from reset", name));
    wait (pg === 1'b1);
    #3000;
    held = 1'b1;
    repeat (200) begin
      #10;
      held &= lor === 1'b1 && band == ParkDefault && hold == HoldMiddle && pfd_en === 1'b0
              && locked === 1'b0 && wclk !== 1'bx;
    end
    check(held, $sformatf("%s: oscillator running, lor set, parked, detector off", name));
    reg_write(AddrPark, 16'd15);
    #(4.0 * reg_period);
    check(band == ParkHigh, $sformatf("%s: park band written as 15 reaches the oscillator as %0d", name, band));
    read_status(state, status_band, is_locked, is_lor, is_fail);
    check(is_lor && !is_locked, $sformatf("%s: status reads lor", name));
    env.reference_on = 1'b1;
    wait_for_lock(4000, ok);
    check(ok && lor === 1'b0, $sformatf("%s: locked once the reference came", name));
  endtask

  // reset while locked
  task automatic reset_mid_run();
    bit ok, clean;
    logic [15:0] data;
    #3217.7;
    rst_n = 1'b0;
    #0.5;
    clean = ldo_en === 1'b0 && lor === 1'b1 && locked === 1'b0 && pfd_en === 1'b0
            && hold === HoldMiddle && band === ParkDefault && cal_fail === 1'b0;
    check(clean, "reset mid-run: at once regulator off, lor set, parked, unlocked");
    #150;
    rst_n = 1'b1;
    env.word = 24.0;
    #500;
    reg_read(AddrWordHigh, data);
    check(data == 16'h0180 && dut.registers.park_band == ParkDefault,
          $sformatf("reset mid-run: registers back to their defaults (word high %h)", data));
    wait_for_lock(4000, ok);
    check(ok, "reset mid-run: locked again at 24.0");
  endtask

  // distance in MHz from the word to a band's frequency at the middle hold level
  function automatic real band_distance(input logic [3:0] b);
    real error;
    error = env.frequency(b, env.hold_level(HoldMiddle)) - env.word / 10.0;
    return 1.0e3 * (error < 0.0 ? -error : error);
  endfunction

  // the band whose frequency at the middle hold level is nearest the word
  function automatic logic [3:0] nearest_band();
    logic [3:0] best;
    best = 4'd0;
    for (int b = 1; b < 16; b++)
      if (band_distance(b[3:0]) < band_distance(best))
        best = b[3:0];
    return best;
  endfunction

  // The search counts 8 W against one count of 12.5 MHz, so a band no more than one count
  // further from the word than the nearest is as good a pick.
  function automatic bit near_enough(input logic [3:0] b);
    return band_distance(b) <= band_distance(nearest_band()) + 12.5;
  endfunction

  // a band next to the searched one that still reaches the word 50 mV inside the control range
  function automatic logic [3:0] neighbour_band(input logic [3:0] searched);
    real needed;
    int candidate;
    for (int step = -1; step <= 1; step += 2) begin
      candidate = int'(searched) + step;
      if (candidate >= 0 && candidate <= 15) begin
        needed = env.vc_needed(candidate[3:0]);
        if (needed >= env.vc_low() + 0.05 && needed <= env.vc_high() - 0.05)
          return candidate[3:0];
      end
    end
    $fatal(1, "no band next to %0d reaches the word %.2f", searched, env.word);
  endfunction

  // band override and pump code
  task automatic override_band();
    bit ok;
    logic [3:0] searched, forced;
    env.word = 24.0;
    write_word(24.0);
    #2000;
    wait_for_lock(4000, ok);
    searched = band;
    forced = neighbour_band(searched);
    reg_write(AddrControl, {4'h0, forced, 8'h13});
    #2000;
    wait_for_lock(4000, ok);
    check(ok && band == forced && icp == 2'd3,
          $sformatf("override band %0d, pump code 3: locked at band %0d, icp %0d", forced, band, icp));
    reg_write(AddrControl, 16'h0001);
    #2000;
    wait_for_lock(4000, ok);
    check(ok && icp == 2'd1, "override released: locked again, pump code 1");
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", cases))
      $fatal(1, "no +cases=FOLDER");
    rst_n = 1'b1;
    #1 rst_n = 1'b0;

    start_up("typical", 24.37, "start-up 24.37");
    word_changes();
    two_writes(27.9, 28.0, 1'b1);
    two_writes(28.0, 20.5, 1'b0);
    two_writes(20.5, 27.9, 1'b0);
    two_writes(27.9, 28.0 - 1.0 / 1048576.0, 1'b1);
    lose_reference(200.0, 0.0, "reference lost in lock");
    lose_reference(200.0, 1000.0 / 140.0, "reference lost, wclk at 140 MHz");
    clamps();
    lose_reference(30.0, 0.0, "reference lost with park band at its clamp");
    override_band();
    reset_mid_run();

    // slow and fast register clocks
    reg_period = 77.13;
    start_up("typical", 22.61, "start-up 22.61, 13 MHz register clock");
    lose_reference(200.0, 0.0, "reference lost, 13 MHz register clock");
    reg_period = 9.71;
    start_up("typical", 25.83, "start-up 25.83, 103 MHz register clock");
    lose_reference(200.0, 0.0, "reference lost, 103 MHz register clock");
    reg_period = 21.37;

    start_up("fast", 20.0, "fast bands, 20.0");
    check(near_enough(band), $sformatf("fast bands, 20.0: band %0d at %.1f MHz from the word, band %0d nearest at %.1f MHz",
                               band, band_distance(band), nearest_band(), band_distance(nearest_band())));
    start_up("slow", 28.0, "slow bands, 28.0");
    check(near_enough(band), $sformatf("slow bands, 28.0: band %0d at %.1f MHz from the word, band %0d nearest at %.1f MHz",
                               band, band_distance(band), nearest_band(), band_distance(nearest_band())));

    // R3: an end band more than a count off the word at mid vc, which reaches it at its end
    low_recounts = 0;
    start_up("low_end", 20.0, "band 0 recounted at low vc, 20.0");
    check(band == 4'd0 && low_recounts == 1,
          $sformatf("band 0 recounted at low vc, 20.0: band %0d, %0d recounts at low vc", band, low_recounts));
    high_recounts = 0;
    start_up("high_end", 28.0, "band 15 recounted at high vc, 28.0");
    check(band == 4'd15 && high_recounts == 1,
          $sformatf("band 15 recounted at high vc, 28.0: band %0d, %0d recounts at high vc", band, high_recounts));
    must_fail("narrow", 28.0, 4000, "word above every band");
    must_fail("narrow", 20.0, 4000, "word below every band");
    must_fail("edge", 28.0, 8000, "vc at its high rail after closing");

    reference_missing(0.0, "reference missing at reset release");
    reference_missing(1000.0, "reference lost 1 us after reset release");

    long_lock(24.37);
    long_lock(20.5);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
