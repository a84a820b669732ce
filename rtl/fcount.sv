`timescale 1ns / 1ps

module fcount
  import ortus_pkg::*;
(
  input  logic ref_clk,
  input  logic rst_n,
  input  logic [CountBits-1:0] gray,
  input  logic start,
  input  logic long_settle,
  input  logic [24:0] word,
  input  logic override_enable,
  input  logic [3:0] override_band,
  output logic done,
  output logic fail,
  output logic [3:0] band,
  output logic [1:0] hold,
  output logic [CountBits-1:0] last_count,
  input  logic watch,
  input  logic locked,
  output logic railed
);

  localparam logic [1:0] Idle = 2'd0;
  localparam logic [1:0] Settle = 2'd1;
  localparam logic [1:0] Count = 2'd2;

  // steps 3 to 0 are the bits of the binary search
  localparam logic [2:0] StepBandZero = 3'd4;
  localparam logic [2:0] StepEnd = 3'd5;

  localparam int ScaledBits = CountBits + 21;
  localparam logic [ScaledBits-1:0] OneCount = ScaledBits'(1) << 20;

  logic [1:0] phase;
  logic [2:0] step;
  logic [7:0] timer;
  logic [7:0] window;
  logic [CountBits-1:0] count, window_start, measured;
  logic [CountBits-1:0] low_count, high_count;
  logic [3:0] result;
  logic [ScaledBits-1:0] target, scaled, low_scaled, high_scaled;
  logic at_or_below;
  logic [3:0] kept;
  logic [7:0] settle_periods;

  gray_sample sample (
    .clk(ref_clk),
    .rst_n(rst_n),
    .gray(gray),
    .count(count)
  );

  // 8 N_s periods with N_s = 16 + 4 floor((W - 16) / 4) from the integer part. A count is
  // 12.5 MHz of output, because a 25 MHz count left the band picked at -40 C short of its
  // own edge at 125 C at ss.
  assign window = {1'b1, word[23:22], 5'b00000};

  // 8 W against the count, both in units of 2^-20
  assign target = ScaledBits'({word, 3'b000});
  assign measured = count - window_start;
  assign scaled = ScaledBits'(measured) << 20;
  assign at_or_below = scaled <= target;
  assign kept = at_or_below ? band : result;

  // counts of the last band at or below the word and the first above it
  assign low_scaled = ScaledBits'(at_or_below ? measured : low_count) << 20;
  assign high_scaled = ScaledBits'(at_or_below ? high_count : measured) << 20;

  // vc needs a microsecond after a change of hold, a band far less
  assign settle_periods = (step == StepEnd || long_settle && step == 3'd3)
                          ? 8'(HoldSettle) : 8'(BandSettle);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= Idle;
      step <= '0;
      timer <= '0;
      window_start <= '0;
      low_count <= '0;
      high_count <= '0;
      result <= '0;
      band <= 4'd8;
      hold <= HoldMiddle;
      done <= 1'b0;
      fail <= 1'b0;
      last_count <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        fail <= 1'b0;
        hold <= HoldMiddle;
        result <= '0;
        timer <= '0;
        if (override_enable) begin
          band <= override_band;
          phase <= Idle;
          done <= 1'b1;
        end else begin
          band <= 4'd8;
          step <= 3'd3;
          phase <= Settle;
        end
      end else begin
        case (phase)

          Settle: begin
            timer <= timer + 1'b1;
            if (timer == settle_periods - 1'b1) begin
              timer <= '0;
              window_start <= count;
              phase <= Count;
            end
          end

          Count: begin
            timer <= timer + 1'b1;
            if (timer == window - 1'b1) begin
              timer <= '0;
              last_count <= measured;
              phase <= Settle;

              if (step <= 3'd3) begin
                // binary search: keep the bit while the band is at or below the word
                if (at_or_below) begin
                  result <= band;
                  low_count <= measured;
                end else begin
                  high_count <= measured;
                end
                if (step != 3'd0) begin
                  band <= kept | (4'd1 << (step - 1'b1));
                  step <= step - 1'b1;
                end else if (kept == 4'd0) begin
                  band <= 4'd0;
                  step <= StepBandZero;
                end else if (kept == 4'd15) begin
                  // band 15 below the word with vc mid: count again at the high end
                  if (scaled < target) begin
                    hold <= HoldHigh;
                    step <= StepEnd;
                  end else begin
                    phase <= Idle;
                    done <= 1'b1;
                  end
                end else begin
                  // nearer of the last two
                  band <= (high_scaled - target < target - low_scaled) ? kept + 1'b1 : kept;
                  phase <= Idle;
                  done <= 1'b1;
                end

              end else if (step == StepBandZero) begin
                if (at_or_below) begin
                  band <= (high_scaled - target < target - low_scaled) ? 4'd1 : 4'd0;
                  phase <= Idle;
                  done <= 1'b1;
                end else begin
                  // band 0 above the word with vc mid: count again at the low end
                  hold <= HoldLow;
                  step <= StepEnd;
                end

              end else begin
                // an end band at its end of vc, with one count for the window's edges
                fail <= (band == 4'd0) ? scaled > target + OneCount : scaled + OneCount < target;
                hold <= HoldMiddle;
                phase <= Idle;
                done <= 1'b1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // after closing: a loop held at a rail keeps slipping, so lock comes and
  // goes. 16 windows of 64 periods without lock, with no stretch of 64 locked
  // windows between them, mean that vc sits at a rail.
  logic [$clog2(LockWindow)-1:0] watch_period;
  logic [$clog2(RailWindows+1)-1:0] unlocked_windows;
  logic [$clog2(SettledWindows+1)-1:0] locked_windows;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      watch_period <= '0;
      unlocked_windows <= '0;
      locked_windows <= '0;
      railed <= 1'b0;
    end else if (!watch) begin
      watch_period <= '0;
      unlocked_windows <= '0;
      locked_windows <= '0;
      railed <= 1'b0;
    end else begin
      watch_period <= watch_period + 1'b1;
      if (watch_period == LockWindow - 1) begin
        if (!locked) begin
          locked_windows <= '0;
          if (unlocked_windows == RailWindows - 1)
            railed <= 1'b1;
          else
            unlocked_windows <= unlocked_windows + 1'b1;
        end else if (locked_windows == SettledWindows - 1) begin
          unlocked_windows <= '0;
        end else begin
          locked_windows <= locked_windows + 1'b1;
        end
      end
    end
  end

endmodule
