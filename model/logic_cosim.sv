`timescale 1ps / 1ps

// The logic for one ngspice d_cosim instance (simulation="ivlng"). Ports
// follow ortus_logic in order, with ref renamed, because the deck lists the
// bits in port order and buses msb first.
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

  localparam int Inputs = 28;

  // an adc_bridge sends X while its input sits between its thresholds, and
  // 0 to X to 1 would clock twice, so every input passes known levels only
  logic [Inputs-1:0] raw;
  logic [Inputs-1:0] held = '0;

  assign raw = {rst_n, ref_clk, fdiv, wclk, pg, up, dn, reg_clk, reg_we, reg_addr, reg_wdata};

  for (genvar i = 0; i < Inputs; i++) begin : known
    always @(raw[i]) begin
      if (raw[i] === 1'b1)
        held[i] = 1'b1;
      else if (raw[i] === 1'b0)
        held[i] = 1'b0;
    end
  end

  // a reset that is low from time zero gives the flops no edge, so they get
  // a power-on pulse from 1 ps to 2 ps
  logic power_on_n = 1'b1;
  logic started = 1'b0;
  logic reset_n;

  initial begin
    #1 power_on_n = 1'b0;
    #1 started = 1'b1;
  end

  assign reset_n = started ? held[27] : power_on_n;

  ortus_logic logic_block (
    .rst_n(reset_n),
    .\ref (held[26]),
    .fdiv(held[25]),
    .wclk(held[24]),
    .pg(held[23]),
    .up(held[22]),
    .dn(held[21]),
    .reg_clk(held[20]),
    .reg_we(held[19]),
    .reg_addr(held[18:16]),
    .reg_wdata(held[15:0]),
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

endmodule
