`timescale 1ns / 1ps

module ortus_logic_reset_tb;

  import ortus_pkg::*;

  logic rst_n;
  logic ref_clk = 1'b0, fdiv = 1'b0, wclk = 1'b0, reg_clk = 1'b0;
  logic pg = 1'b0, up = 1'b0, dn = 1'b0;
  logic reg_we = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic ldo_en, pfd_en, locked, lor, cal_fail;
  logic [3:0] band;
  logic [1:0] icp, hold;
  logic [4:0] n;
  logic [15:0] reg_rdata;

  bit ref_on = 1'b0, fdiv_on = 1'b0, wclk_on = 1'b0, reg_on = 1'b0;
  int passed = 0;
  int failed = 0;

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

  always #5.0 if (ref_on) ref_clk = ~ref_clk;
  always #5.17 if (fdiv_on) fdiv = ~fdiv;
  always #1.63 if (wclk_on) wclk = ~wclk;
  always #10.69 if (reg_on) reg_clk = ~reg_clk;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("pass  %s", what);
    end else begin
      failed++;
      $display("FAIL  %s", what);
    end
  endtask

  function automatic string unknown_names();
    string names = "";
    if ($isunknown(ldo_en)) names = {names, " ldo_en"};
    if ($isunknown(pfd_en)) names = {names, " pfd_en"};
    if ($isunknown(band)) names = {names, " band"};
    if ($isunknown(icp)) names = {names, " icp"};
    if ($isunknown(hold)) names = {names, " hold"};
    if ($isunknown(n)) names = {names, " n"};
    if ($isunknown(locked)) names = {names, " locked"};
    if ($isunknown(lor)) names = {names, " lor"};
    if ($isunknown(cal_fail)) names = {names, " cal_fail"};
    if ($isunknown(reg_rdata)) names = {names, " reg_rdata"};
    return names;
  endfunction

  function automatic bit outputs_known();
    return unknown_names() == "";
  endfunction

  // sample every output each nanosecond for a while
  task automatic watch(input int nanoseconds, input string what);
    int unknown = 0;
    string first = "";
    repeat (nanoseconds) begin
      #1;
      if (!outputs_known()) begin
        if (unknown == 0)
          first = $sformatf(", first at %.1f ns: %s", $realtime, unknown_names());
        unknown++;
      end
    end
    check(unknown == 0, $sformatf("%s: %0d unknown outputs in %0d samples%s", what, unknown,
                                  nanoseconds, first));
  endtask

  // every address reads a known value
  task automatic read_all(input string what);
    int unknown = 0;
    for (int address = 0; address < 8; address++) begin
      @(negedge reg_clk);
      reg_addr = 3'(address);
      #1;
      if ($isunknown(reg_rdata))
        unknown++;
    end
    check(unknown == 0, $sformatf("%s: every register reads a known value", what));
  endtask

  initial begin
    // reset asserted from an unknown level, no clock running
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #1;
    check(outputs_known(), {"reset with no clock: outputs known at once", unknown_names()});
    check(ldo_en === 1'b0 && lor === 1'b1 && pfd_en === 1'b0 && locked === 1'b0
          && hold === HoldMiddle && band === ParkDefault && cal_fail === 1'b0,
          "reset with no clock: regulator off, lor set, parked");

    // clocks start one by one under reset
    wclk_on = 1'b1;
    watch(200, "reset, wclk only");
    ref_on = 1'b1;
    fdiv_on = 1'b1;
    reg_on = 1'b1;
    watch(500, "reset, all clocks");
    read_all("reset, all clocks");

    // release with the reference missing, then let it come
    ref_on = 1'b0;
    #3.3 rst_n = 1'b1;
    watch(1000, "released, no reference");
    pg = 1'b1;
    ref_on = 1'b1;
    watch(3000, "released, reference and pg");
    read_all("released");

    // reset again mid-run and release with every clock running
    #7.7 rst_n = 1'b0;
    #0.5;
    check(outputs_known() && lor === 1'b1 && ldo_en === 1'b0, "second reset: outputs known at once");
    watch(300, "second reset");
    rst_n = 1'b1;
    watch(2000, "second release");
    up = 1'b1;
    #2.1 up = 1'b0;
    watch(500, "after a pump pulse");

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
