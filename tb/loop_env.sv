`timescale 1ns / 1ps

// Edges placed as the model places them, for the long cases in Icarus. The
// oscillator follows a band table f(band, vc), and a closed loop that can
// reach the word pulls vc in and then puts each fdiv edge at its reference
// edge plus an offset plus the modulator's own quantisation phase. It is a
// stand-in for the loop and says nothing about the analog blocks.
module loop_env (
  output logic ref_clk,
  output logic fdiv,
  output logic wclk,
  output logic pg,
  output logic up,
  output logic dn,
  input  logic ldo_en,
  input  logic pfd_en,
  input  logic [3:0] band,
  input  logic [1:0] icp,
  input  logic [1:0] hold,
  input  logic [4:0] n
);

  localparam real RefPeriod = 10.0;
  localparam real RefStart = 2.5;

  // band table in GHz at vc = 0.35 V and vc = vdd - 0.35 V
  real vdd = 1.2;
  real f_low [16];
  real f_high [16];

  // what the bench sets
  real word = 24.0;
  real offset = 0.0;
  real pg_delay = 5000.0;
  real wclk_period_forced = 0.0;
  bit reference_on = 1'b1;

  // state
  real vc = 0.6;
  real vc_time = 0.0;
  real quantisation = 0.0;
  real last_ref_rise = 0.0;
  bit oscillating = 1'b0;
  bit phase_locked = 1'b0;
  int grid_index = 0;
  real locked_word = 0.0;
  int modulus = 24;
  int slips = 0;

  function automatic real vc_low();
    return 0.35;
  endfunction

  function automatic real vc_high();
    return vdd - 0.35;
  endfunction

  function automatic real hold_level(input logic [1:0] code);
    case (code)
      2'b01: return 0.35;
      2'b10: return vdd / 2.0;
      2'b11: return vdd - 0.35;
      default: return vc;
    endcase
  endfunction

  // GHz
  function automatic real frequency(input logic [3:0] b, input real v);
    return f_low[b] + (f_high[b] - f_low[b]) * (v - vc_low()) / (vc_high() - vc_low());
  endfunction

  // vc at which band b gives the word, unclamped
  function automatic real vc_needed(input logic [3:0] b);
    return vc_low() + (word / RefPeriod - f_low[b]) / (f_high[b] - f_low[b]) * (vc_high() - vc_low());
  endfunction

  function automatic bit closed();
    return pfd_en && hold == 2'b00;
  endfunction

  task automatic load_table(input string path);
    int file, b, count;
    real low, high;
    string key, rest;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "loop_env: cannot open %s", path);
    count = 0;
    while (!$feof(file)) begin
      if ($fscanf(file, "%s", key) != 1)
        break;
      if (key.substr(0, 0) == "#") begin
        if ($fgets(rest, file) == 0)
          break;
      end else if (key == "vdd") begin
        if ($fscanf(file, "%f", vdd) != 1)
          $fatal(1, "loop_env: bad vdd line in %s", path);
      end else if (key == "band") begin
        if ($fscanf(file, "%d %f %f", b, low, high) != 3 || b < 0 || b > 15 || high <= low)
          $fatal(1, "loop_env: bad band line in %s", path);
        f_low[b] = low;
        f_high[b] = high;
        count++;
      end else
        $fatal(1, "loop_env: unknown key %s in %s", key, path);
    end
    $fclose(file);
    if (count != 16)
      $fatal(1, "loop_env: %0d bands in %s, 16 expected", count, path);
  endtask

  // vc moves towards the hold level, or in a closed loop towards the value
  // that gives the word, clamped to the control range
  task automatic update_vc();
    real target, tau, step;
    step = $realtime - vc_time;
    vc_time = $realtime;
    if (hold != 2'b00) begin
      target = hold_level(hold);
      tau = 300.0;
    end else if (!pfd_en) begin
      return;
    end else if (!reference_on) begin
      target = vc_low();
      tau = 1000.0;
    end else begin
      target = vc_needed(band);
      if (target < vc_low())
        target = vc_low();
      if (target > vc_high())
        target = vc_high();
      tau = 500.0;
    end
    vc = vc + (target - vc) * (1.0 - $exp(-step / tau));
  endtask

  // supply and regulator
  always @(ldo_en) begin
    if (ldo_en !== 1'b1) begin
      pg = 1'b0;
      oscillating = 1'b0;
    end
  end

  initial begin
    pg = 1'b0;
    forever begin
      wait (ldo_en === 1'b1);
      #(pg_delay);
      if (ldo_en === 1'b1) begin
        pg = 1'b1;
        oscillating = 1'b1;
        vc_time = $realtime;
        wait (ldo_en !== 1'b1);
      end
    end
  end

  // reference on a fixed grid, skipping its edges while it is off
  initial begin
    ref_clk = 1'b0;
    #(RefStart);
    forever begin
      if (reference_on) begin
        ref_clk = 1'b1;
        last_ref_rise = $realtime;
      end
      #(RefPeriod / 2.0);
      ref_clk = 1'b0;
      #(RefPeriod / 2.0);
    end
  end

  function automatic real grid(input int index);
    return RefStart + RefPeriod * index;
  endfunction

  // divider: each cycle counts the modulus that was set during the one before
  initial begin
    real period, t_osc, next_edge;
    fdiv = 1'b0;
    forever begin
      wait (oscillating);
      update_vc();

      // phase lock once a closed loop has pulled vc in
      if (!closed() || !reference_on || phase_locked && word != locked_word
          || vc_needed(band) < vc_low() || vc_needed(band) > vc_high())
        phase_locked = 1'b0;
      else if (!phase_locked && (vc - vc_needed(band) < 2e-4 && vc_needed(band) - vc < 2e-4)) begin
        phase_locked = 1'b1;
        locked_word = word;
        quantisation = 0.0;
        // this fdiv edge pairs with the nearest reference edge, the next with the one after
        // it; counting from the one before skipped a reference edge when fdiv lagged
        grid_index = $rtoi(($realtime - RefStart) / RefPeriod + 0.5) + 1;
      end

      fdiv = 1'b1;
      t_osc = 1.0 / frequency(band, vc);
      if (phase_locked) begin
        quantisation += (modulus - word) * RefPeriod / word;
        next_edge = grid(grid_index) + offset + quantisation;
        grid_index++;
        if (quantisation > 3.0 || quantisation < -3.0) begin
          // the modulator's mean is not the word
          slips++;
          phase_locked = 1'b0;
        end
        period = next_edge - $realtime;
        if (period < 5.0)
          period = 5.0;
      end else begin
        period = modulus * t_osc;
      end

      #(8.0 * t_osc);
      fdiv = 1'b0;
      modulus = n;
      #(period - 8.0 * t_osc);
    end
  end

  // watchdog clock, pout/2
  initial begin
    real half;
    wclk = 1'b0;
    forever begin
      wait (oscillating);
      half = wclk_period_forced > 0.0 ? wclk_period_forced / 2.0
             : phase_locked ? 4.0 * RefPeriod / word : 4.0 / frequency(band, vc);
      #(half);
      wclk = oscillating ? ~wclk : 1'b0;
    end
  end

  // tri-state detector with a 150 ps reset
  logic up_q = 1'b0, dn_q = 1'b0;

  always @(posedge ref_clk) if (pfd_en === 1'b1) up_q = 1'b1;
  always @(posedge fdiv) if (pfd_en === 1'b1) dn_q = 1'b1;
  always @(pfd_en) if (pfd_en !== 1'b1) begin up_q = 1'b0; dn_q = 1'b0; end
  always @(posedge up_q or posedge dn_q) begin
    if (up_q && dn_q) begin
      #0.15;
      up_q = 1'b0;
      dn_q = 1'b0;
    end
  end

  assign up = up_q;
  assign dn = dn_q;

endmodule
