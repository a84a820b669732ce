`timescale 1ns / 1ps

// runs on the reference's falling edges, 5 ns away from the fdiv edges in
// lock, so neither the count nor up and dn are sampled while they move
module lockdet
  import ortus_pkg::*;
(
  input  logic ref_clk,
  input  logic rst_n,
  input  logic lor,
  input  logic enable,
  input  logic [CountBits-1:0] gray,
  input  logic up,
  input  logic dn,
  output logic locked,
  output logic [CountBits-1:0] last_count
);

  logic clear_n, clear_meta, run_n;
  logic ref_falling;
  logic up_meta, up_seen, dn_meta, dn_seen;
  logic [CountBits-1:0] count, window_start, window_count;
  logic [$clog2(LockWindow)-1:0] period;
  logic quiet;
  logic pumping;

  // lor clears the detector at once and lets it go on a falling edge
  assign clear_n = rst_n & ~lor;
  assign ref_falling = ~ref_clk;

  always_ff @(negedge ref_clk or negedge clear_n) begin
    if (!clear_n) begin
      clear_meta <= 1'b0;
      run_n <= 1'b0;
    end else begin
      clear_meta <= 1'b1;
      run_n <= clear_meta;
    end
  end

  gray_sample sample (
    .clk(ref_falling),
    .rst_n(run_n),
    .gray(gray),
    .count(count)
  );

  always_ff @(negedge ref_clk or negedge run_n) begin
    if (!run_n) begin
      up_meta <= 1'b0;
      up_seen <= 1'b0;
      dn_meta <= 1'b0;
      dn_seen <= 1'b0;
    end else begin
      up_meta <= up;
      up_seen <= up_meta;
      dn_meta <= dn;
      dn_seen <= dn_meta;
    end
  end

  assign pumping = up_seen | dn_seen;
  assign window_count = count - window_start;

  // one window of 64 periods with the pump quiet at every falling edge and
  // 64 +- 1 fdiv edges locks. a pump seen high or a count outside drops it.
  always_ff @(negedge ref_clk or negedge run_n) begin
    if (!run_n) begin
      period <= '0;
      window_start <= '0;
      quiet <= 1'b0;
      locked <= 1'b0;
      last_count <= '0;
    end else if (!enable) begin
      period <= '0;
      window_start <= count;
      quiet <= 1'b1;
      locked <= 1'b0;
    end else begin
      period <= period + 1'b1;
      if (pumping) begin
        quiet <= 1'b0;
        locked <= 1'b0;
      end
      if (period == LockWindow - 1) begin
        window_start <= count;
        last_count <= window_count;
        quiet <= 1'b1;
        locked <= quiet && !pumping
                  && window_count >= LockWindow - 1 && window_count <= LockWindow + 1;
      end
    end
  end

endmodule
