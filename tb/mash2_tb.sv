`timescale 1ns / 1ps

module mash2_tb;

  import mash2_pkg::*;

  localparam int Samples = 1 << 16;
  localparam longint Modulus = 1 << 21;

  logic clk = 1'b0;
  logic rst_n;
  logic [24:0] word = '0;
  logic load = 1'b0;
  state_t preset = '0;
  logic [4:0] n;

  int passed = 0;
  int failed = 0;

  mash2 dut (
    .clk(clk),
    .rst_n(rst_n),
    .word(word),
    .load(load),
    .preset(preset),
    .n(n)
  );

  always #5 clk = ~clk;

  // plain mash 1-1
  logic [20:0] model_acc1;
  logic [20:0] model_acc2;
  logic model_last2;

  task automatic model_reset();
    model_acc1 = '0;
    model_acc2 = '0;
    model_last2 = 1'b0;
  endtask

  task automatic model_step(input logic [19:0] fraction, output int y);
    logic [21:0] sum1, sum2;
    sum1 = {1'b0, model_acc1} + {1'b0, fraction, 1'b1};
    sum2 = {1'b0, model_acc2} + {1'b0, sum1[20:0]};
    model_acc1 = sum1[20:0];
    model_acc2 = sum2[20:0];
    y = int'(sum1[21]) + int'(sum2[21]) - int'(model_last2);
    model_last2 = sum2[21];
  endtask

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("pass  %s", what);
    end else begin
      failed++;
      $display("FAIL  %s", what);
    end
  endtask

  function automatic logic [19:0] fraction_of(real value);
    return 20'($rtoi((value - $floor(value)) * 1048576.0 + 0.5));
  endfunction

  function automatic int output_y(int whole);
    return int'(n) - whole;
  endfunction

  task automatic restart(input logic [24:0] value);
    word = value;
    load = 1'b0;
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    model_reset();
  endtask

  // mean and sequence from reset
  task automatic run_word(input real value);
    int whole, y, expected, mismatches, unknown, range_errors, fill_errors;
    logic [19:0] fraction;
    longint sum, residue;
    real mean, target, bound;
    string name;

    whole = $rtoi($floor(value));
    fraction = fraction_of(value);
    name = $sformatf("W=%0.2f", value);
    restart({5'(whole), fraction});
    mismatches = 0;
    unknown = 0;
    range_errors = 0;
    fill_errors = 0;
    sum = 0;

    for (int edge_count = 1; edge_count < Fill + Samples; edge_count++) begin
      @(negedge clk);
      if ($isunknown(n)) begin
        unknown++;
        continue;
      end
      y = output_y(whole);
      if (n < 19 || n > 30 || y < -1 || y > 2)
        range_errors++;
      if (edge_count < Fill) begin
        if (y != 0)
          fill_errors++;
      end else begin
        model_step(fraction, expected);
        if (y != expected)
          mismatches++;
        sum += y;
      end
    end

    check(unknown == 0, $sformatf("%s no unknown output", name));
    check(range_errors == 0, $sformatf("%s n within 19..30, y within -1..2", name));
    check(fill_errors == 0, $sformatf("%s y = 0 for the %0d fill cycles", name, Fill - 1));
    check(mismatches == 0,
          $sformatf("%s equals plain mash %0d cycles late (%0d mismatches in %0d)",
                    name, Fill - 1, mismatches, Samples));

    // 2^21 sum(y) = M x - acc1(M) + 2^21 c2(M-1) for a start from zero
    residue = longint'(Samples) * longint'({fraction, 1'b1}) - longint'(model_acc1)
              + Modulus * longint'(model_last2);
    check(sum * Modulus == residue,
          $sformatf("%s 2^21 sum(y) = %0d matches M x - acc1 + 2^21 c2", name, sum * Modulus));

    mean = real'(sum) / real'(Samples);
    target = real'(fraction) / 1048576.0;
    bound = 1.0 / real'(Modulus) + 2.0 / real'(Samples);
    check(mean - target <= bound && target - mean <= bound,
          $sformatf("%s mean(y) %.9f, fraction %.9f, error %.3e, bound %.3e",
                    name, mean, target, mean - target, bound));
  endtask

  // preset before the first edge, as the co-simulation does
  task automatic preset_at_start(input real value);
    int whole, y, expected, mismatches;
    logic [19:0] fraction;
    string name, first_values;

    whole = $rtoi($floor(value));
    fraction = fraction_of(value);
    name = $sformatf("W=%0.2f", value);
    word = {5'(whole), fraction};
    preset = preset_image(word, 0);
    load = 1'b1;
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(!$isunknown(n) && output_y(whole) == 0,
          $sformatf("%s n = %0d while reset", name, n));
    @(negedge clk);
    rst_n = 1'b1;
    model_reset();
    mismatches = 0;
    for (int edge_count = 1; edge_count <= 2000; edge_count++) begin
      @(negedge clk);
      load = 1'b0;
      model_step(fraction, expected);
      y = output_y(whole);
      if ($isunknown(n) || y != expected)
        mismatches++;
      if (edge_count <= 12)
        first_values = {first_values, $sformatf(" %0d", n)};
    end
    check(mismatches == 0,
          $sformatf("%s preset on the first edge, plain mash from cycle 1 (%0d mismatches in 2000), n =%s ...",
                    name, mismatches, first_values));
  endtask

  // preset while another word runs
  task automatic preset_while_running(input real first, input real second, input int skip);
    int whole, y, expected, mismatches;
    logic [19:0] fraction;
    string name;

    restart({5'($rtoi($floor(first))), fraction_of(first)});
    repeat (3000) @(negedge clk);

    whole = $rtoi($floor(second));
    fraction = fraction_of(second);
    name = $sformatf("W=%0.2f", second);
    model_reset();
    for (int i = 0; i < skip; i++)
      model_step(fraction, expected);
    word = {5'(whole), fraction};
    preset = preset_image(word, skip);
    load = 1'b1;
    mismatches = 0;
    for (int edge_count = 1; edge_count <= 2000; edge_count++) begin
      @(negedge clk);
      load = 1'b0;
      model_step(fraction, expected);
      y = output_y(whole);
      if ($isunknown(n) || y != expected)
        mismatches++;
    end
    check(mismatches == 0,
          $sformatf("%s preset at sample %0d over W=%0.2f, continuation exact (%0d mismatches)",
                    name, skip, first, mismatches));
  endtask

  // word steps while running, integer part included
  task automatic word_steps();
    real values [5] = '{24.99, 25.01, 20.5, 27.99, 24.37};
    int expected [0:3499];
    int y, edges, mismatches;

    restart({5'd24, fraction_of(24.99)});
    edges = 0;
    mismatches = 0;
    for (int step = 0; step < 5; step++) begin
      word = {5'($rtoi($floor(values[step]))), fraction_of(values[step])};
      repeat (700) begin
        model_step(word[19:0], y);
        expected[edges] = int'(word[24:20]) + y;
        @(negedge clk);
        edges++;
        if (edges >= Fill && (n !== 5'(expected[edges-Fill])))
          mismatches++;
      end
    end
    check(mismatches == 0,
          $sformatf("word steps 24.99 25.01 20.5 27.99 24.37 follow the plain mash (%0d mismatches)",
                    mismatches));
  endtask

  // asynchronous reset mid-cycle
  task automatic reset_mid_run(input real value);
    int whole, y, expected, mismatches;
    logic [19:0] fraction;
    bit clean;
    string name;

    whole = $rtoi($floor(value));
    fraction = fraction_of(value);
    name = $sformatf("W=%0.2f", value);
    restart({5'(whole), fraction});
    repeat (777) @(negedge clk);
    @(posedge clk);
    #3;
    rst_n = 1'b0;
    #0.1;
    clean = !$isunknown(n) && output_y(whole) == 0;
    @(posedge clk);
    #0.1;
    clean &= !$isunknown(n) && output_y(whole) == 0;
    check(clean, $sformatf("%s async reset mid-cycle gives n = %0d at once", name, n));

    @(negedge clk);
    rst_n = 1'b1;
    model_reset();
    mismatches = 0;
    for (int edge_count = 1; edge_count < Fill + 1000; edge_count++) begin
      @(negedge clk);
      y = output_y(whole);
      if ($isunknown(n))
        mismatches++;
      else if (edge_count < Fill)
        mismatches += (y != 0);
      else begin
        model_step(fraction, expected);
        mismatches += (y != expected);
      end
    end
    check(mismatches == 0, $sformatf("%s restart after reset repeats the sequence", name));
  endtask

  // reset arrives before any clock edge
  initial begin
    word = {5'd24, fraction_of(24.37)};
    rst_n = 1'b0;
    #1;
    check(!$isunknown(n) && n == 5'd24, $sformatf("n = %0d under reset at time zero", n));

    run_word(24.37);
    run_word(20.5);
    run_word(27.99);
    run_word(20.0);
    run_word(28.0);
    run_word(24.0);

    preset_at_start(24.37);
    preset_at_start(20.0);
    preset_while_running(20.5, 27.99, 5000);
    preset_while_running(27.99, 24.37, 123457);

    word_steps();
    reset_mid_run(24.37);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "mash2 bench failed");
    $finish(0);
  end

endmodule
