`timescale 1ns / 1ps

package mash2_pkg;

  localparam int Bits = 21;
  localparam int Slices = 11;

  // edges from reset to the first valid output
  localparam int Fill = Slices;

  // slice k holds bits 2k+1:2k (the top slice bit 20 alone) and works k
  // cycles behind slice 0. pipe entry j carries the fraction j+1 cycles late
  // and keeps only its bits from 2j+2 upwards. whole entry j carries the
  // integer part j+1 cycles late, to meet the top carries of its own sample.
  typedef struct packed {
    logic [(Slices-1)*Bits-1:0] pipe;
    logic [(Slices-1)*5-1:0] whole;
    logic [Bits-1:0] acc1;
    logic [Bits-1:0] acc2;
    logic [Slices-2:0] carry1;
    logic [Slices-2:0] carry2;
    logic last2;
    logic [4:0] n;
  } state_t;

  function automatic logic [Bits-1:0] pipe_mask(int j);
    return {Bits{1'b1}} << (2 * j + 2);
  endfunction

  function automatic state_t trim(state_t s);
    state_t t = s;
    logic [(Slices-1)*Bits-1:0] pipe = s.pipe;
    for (int j = 0; j < Slices - 1; j++)
      pipe[j*Bits +: Bits] = pipe[j*Bits +: Bits] & pipe_mask(j);
    t.pipe = pipe;
    return t;
  endfunction

  // pipelined state whose first output after the load edge is sample m of a
  // plain mash 1-1 started from zero. it is built from the plain accumulators
  // by the pipe shift (slice k takes its bits after plain sample m+10-k), so
  // a simulation reaches it without clocking.
  function automatic state_t preset_image(logic [24:0] word, int m);
    state_t s;
    logic [Bits-1:0] x, low, plain1, plain2;
    logic [Bits-1:0] acc1 [1:Slices];
    logic [Bits-1:0] acc2 [1:Slices];
    logic [Bits:0] sum1, sum2, part1, part2;
    logic [Bits-1:0] skew1, skew2;
    logic [Slices-2:0] carry1, carry2;
    logic [(Slices-1)*Bits-1:0] pipe;
    logic c1, c2, c2_before;

    // plain mash 1-1, keeping the states after samples m to m+10
    x = {word[19:0], 1'b1};
    plain1 = '0;
    plain2 = '0;
    c1 = 1'b0;
    c2 = 1'b0;
    c2_before = 1'b0;
    for (int i = 0; i < m + Slices; i++) begin
      sum1 = {1'b0, plain1} + {1'b0, x};
      sum2 = {1'b0, plain2} + {1'b0, sum1[Bits-1:0]};
      plain1 = sum1[Bits-1:0];
      plain2 = sum2[Bits-1:0];
      if (i == m - 1)
        c2_before = sum2[Bits];
      if (i == m) begin
        c1 = sum1[Bits];
        c2 = sum2[Bits];
      end
      if (i >= m) begin
        acc1[i-m+1] = plain1;
        acc2[i-m+1] = plain2;
      end
    end

    // skew into slices
    skew1 = '0;
    skew2 = '0;
    for (int k = 0; k < Slices - 1; k++) begin
      low = {Bits{1'b1}} >> (Bits - 2 * k - 2);
      skew1[2*k +: 2] = acc1[Slices-k][2*k +: 2];
      skew2[2*k +: 2] = acc2[Slices-k][2*k +: 2];
      part1 = {1'b0, acc1[Slices-k-1] & low} + {1'b0, x & low};
      part2 = {1'b0, acc2[Slices-k-1] & low} + {1'b0, acc1[Slices-k] & low};
      carry1[k] = part1[2*k+2];
      carry2[k] = part2[2*k+2];
      pipe[k*Bits +: Bits] = x & pipe_mask(k);
    end
    skew1[Bits-1] = acc1[1][Bits-1];
    skew2[Bits-1] = acc2[1][Bits-1];
    s.acc1 = skew1;
    s.acc2 = skew2;
    s.carry1 = carry1;
    s.carry2 = carry2;
    s.pipe = pipe;
    s.whole = {(Slices-1){word[24:20]}};
    s.n = word[24:20] + {4'b0, c1} + {4'b0, c2} - {4'b0, c2_before};
    s.last2 = c2;
    return s;
  endfunction

endpackage

module mash2 (
  input  logic clk,
  input  logic rst_n,
  input  logic [24:0] word,
  input  logic load,
  input  mash2_pkg::state_t preset,
  output logic [4:0] n
);

  import mash2_pkg::*;

  state_t state;
  logic [Bits-1:0] x;
  logic [Bits-1:0] acc1_next, acc2_next;
  logic [Slices-1:0] carry1_out, carry2_out;
  logic [(Slices-1)*Bits-1:0] pipe_next;
  logic [(Slices-1)*5-1:0] whole_next;
  logic [4:0] n_next;

  // forced lsb keeps both accumulators moving at integer words
  assign x = {word[19:0], 1'b1};

  // pipe shift
  assign pipe_next[Bits-1:0] = x & pipe_mask(0);
  assign whole_next = {state.whole[(Slices-2)*5-1:0], word[24:20]};
  for (genvar j = 1; j < Slices - 1; j++) begin : shift
    assign pipe_next[j*Bits +: Bits] = state.pipe[(j-1)*Bits +: Bits] & pipe_mask(j);
  end

  // two-bit slices, carries registered between them
  for (genvar k = 0; k < Slices; k++) begin : slice
    localparam int Low = 2 * k;
    localparam int Width = (k == Slices - 1) ? 1 : 2;
    logic [Width-1:0] addend;
    logic carry1_in, carry2_in;
    logic [Width:0] sum1, sum2;

    if (k == 0) begin : first
      assign addend = x[Width-1:0];
      assign carry1_in = 1'b0;
      assign carry2_in = 1'b0;
    end else begin : later
      assign addend = state.pipe[(k-1)*Bits + Low +: Width];
      assign carry1_in = state.carry1[k-1];
      assign carry2_in = state.carry2[k-1];
    end

    assign sum1 = {1'b0, state.acc1[Low +: Width]} + {1'b0, addend} + carry1_in;
    assign sum2 = {1'b0, state.acc2[Low +: Width]} + {1'b0, sum1[Width-1:0]} + carry2_in;
    assign acc1_next[Low +: Width] = sum1[Width-1:0];
    assign acc2_next[Low +: Width] = sum2[Width-1:0];
    assign carry1_out[k] = sum1[Width];
    assign carry2_out[k] = sum2[Width];
  end

  // noise cancellation on the top carries, then the aligned integer part
  assign n_next = state.whole[(Slices-2)*5 +: 5] + {4'b0, carry1_out[Slices-1]}
                  + {4'b0, carry2_out[Slices-1]} - {4'b0, state.last2};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '0;
    end else if (load) begin
      state <= trim(preset);
    end else begin
      state.pipe <= pipe_next;
      state.whole <= whole_next;
      state.acc1 <= acc1_next;
      state.acc2 <= acc2_next;
      state.carry1 <= carry1_out[Slices-2:0];
      state.carry2 <= carry2_out[Slices-2:0];
      state.last2 <= carry2_out[Slices-1];
      state.n <= n_next;
    end
  end

  // zero is never a modulus, so it marks a pipeline still empty after reset.
  // until the first sample arrives the live integer part goes out, which is
  // the y = 0 of an unpipelined modulator.
  assign n = (state.n == 5'd0) ? word[24:20] : state.n;

endmodule
