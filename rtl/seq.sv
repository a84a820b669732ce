`timescale 1ns / 1ps

module seq
  import ortus_pkg::*;
(
  input  logic ref_clk,
  input  logic rst_n,
  input  logic pg,
  input  logic lost,
  input  logic [24:0] word,
  input  logic override_enable,
  input  logic [3:0] override_band,
  input  logic [3:0] park_band,
  output logic search_start,
  output logic long_settle,
  input  logic search_done,
  input  logic search_fail,
  input  logic [3:0] search_band,
  input  logic [1:0] search_hold,
  input  logic railed,
  input  logic locked,
  output logic [3:0] state,
  output logic [3:0] band,
  output logic [1:0] hold,
  output logic pfd_en,
  output logic searching,
  output logic closed,
  output logic cal_fail
);

  logic [$clog2(BiasPeriods)-1:0] timer;
  logic [24:0] search_word;
  logic search_override;
  logic [3:0] search_override_band;
  logic settings_moved;
  logic running;

  // a new word or band override calls for a new search
  assign settings_moved = word != search_word || override_enable != search_override
                          || override_enable && override_band != search_override_band;
  assign running = state == StateSearch || state == StateClose || state == StateLocked
                   || state == StateFail;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= StateWaitPg;
      timer <= '0;
      search_start <= 1'b0;
      long_settle <= 1'b0;
      search_word <= WordDefault;
      search_override <= 1'b0;
      search_override_band <= '0;
      cal_fail <= 1'b0;
    end else begin
      search_start <= 1'b0;

      if (!pg) begin
        // supply lost: start over from the regulator
        state <= StateWaitPg;
        timer <= '0;
        cal_fail <= 1'b0;
      end else if (lost && (running || state == StatePark)) begin
        state <= StatePark;
      end else if (running && settings_moved || state == StatePark) begin
        state <= StateSearch;
        search_start <= 1'b1;
        long_settle <= 1'b1;
        search_word <= word;
        search_override <= override_enable;
        search_override_band <= override_band;
        cal_fail <= 1'b0;
      end else begin
        case (state)
          StateWaitPg: begin
            state <= StateBias;
            timer <= '0;
          end

          StateBias: begin
            timer <= timer + 1'b1;
            if (timer == BiasPeriods - 1)
              state <= StateWaitClock;
          end

          StateWaitClock:
            if (!lost) begin
              state <= StateSearch;
              search_start <= 1'b1;
              long_settle <= 1'b0;
              search_word <= word;
              search_override <= override_enable;
              search_override_band <= override_band;
            end

          StateSearch:
            if (search_done && !search_start) begin
              state <= search_fail ? StateFail : StateClose;
              cal_fail <= search_fail;
            end

          StateClose:
            if (locked)
              state <= StateLocked;
            else if (railed) begin
              state <= StateFail;
              cal_fail <= 1'b1;
            end

          StateLocked:
            if (railed) begin
              state <= StateFail;
              cal_fail <= 1'b1;
            end else if (!locked)
              state <= StateClose;

          default: ;
        endcase
      end
    end
  end

  // registered outputs to the analog blocks; lor overrides band, hold and
  // pfd_en outside
  logic [3:0] band_next;
  logic [1:0] hold_next;
  logic pfd_en_next, searching_next, closed_next;

  always_comb begin
    band_next = park_band;
    hold_next = HoldMiddle;
    pfd_en_next = 1'b0;
    searching_next = 1'b1;
    closed_next = 1'b0;
    case (state)
      StateSearch: begin
        band_next = search_band;
        hold_next = search_hold;
      end
      StateClose, StateLocked, StateFail: begin
        band_next = search_band;
        hold_next = HoldFree;
        pfd_en_next = 1'b1;
        searching_next = 1'b0;
        closed_next = 1'b1;
      end
      default: ;
    endcase
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= ParkDefault;
      hold <= HoldMiddle;
      pfd_en <= 1'b0;
      searching <= 1'b1;
      closed <= 1'b0;
    end else begin
      band <= band_next;
      hold <= hold_next;
      pfd_en <= pfd_en_next;
      searching <= searching_next;
      closed <= closed_next;
    end
  end

endmodule
