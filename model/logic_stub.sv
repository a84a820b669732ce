`timescale 1ns / 1ps

// Stand-in for the logic's wrapper until it lands: the regulator follows rst_n, the
// loop closes at a fixed band 100 reference cycles after pg, and the word comes
// from the register port (addresses 0 and 1).
module logic_cosim (
  input  logic rst_n,
  input  logic ref_clk,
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

  logic [15:0] low, high;
  logic [7:0] count;
  logic [24:0] word;
  int fixed_band = 4;
  logic power_on_n = 1'b1;
  logic reset_n;

  // a reset low from time zero gives the flops no edge
  initial begin
    #1 power_on_n = 1'b0;
    #1 power_on_n = 1'b1;
  end

  initial
    void'($value$plusargs("band=%d", fixed_band));

  assign ldo_en = rst_n === 1'b1;
  assign reset_n = power_on_n && rst_n === 1'b1;
  assign icp = 2'd1;
  assign hold = 2'd0;
  assign lor = 1'b0;
  assign cal_fail = 1'b0;
  assign reg_rdata = '0;
  assign word = {high[8:0], low};

  always_ff @(posedge reg_clk or negedge reset_n)
    if (!reset_n) begin
      low <= '0;
      high <= 16'd384;
    end else if (reg_we && reg_addr == 3'd0)
      low <= reg_wdata;
    else if (reg_we && reg_addr == 3'd1)
      high <= reg_wdata;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n)
      count <= '0;
    else if (pg && count != 8'd255)
      count <= count + 8'd1;

  assign pfd_en = count >= 8'd100;
  assign band = pfd_en ? 4'(fixed_band) : 4'd0;
  assign locked = count == 8'd255;

  mash2 modulator (
    .clk(fdiv),
    .rst_n(power_on_n && rst_n === 1'b1),
    .word(word),
    .load(1'b0),
    .preset('0),
    .n(n)
  );

endmodule
