`timescale 1ps/1ps

module mash_bhv #(
    parameter integer INTEGER_WORD = 24,
    parameter integer FRACTION_WORD = 387973,
    parameter integer PRESET_FIRST = 1048576,
    parameter integer PRESET_SECOND = 524288
) (
    input wire clk,
    input wire rst_n,
    output reg [4:0] n
);
    localparam integer WIDTH = 21;

    reg [WIDTH-1:0] first, second;
    reg carry_last;
    reg [WIDTH:0] sum_first, sum_second;
    integer y;

    // 20-bit fraction with a forced lsb below it, against limit cycles at integer words
    wire [WIDTH-1:0] addend = {FRACTION_WORD[19:0], 1'b1};

    initial begin
        first = PRESET_FIRST;
        second = PRESET_SECOND;
        carry_last = 1'b0;
        n = INTEGER_WORD;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= PRESET_FIRST;
            second <= PRESET_SECOND;
            carry_last <= 1'b0;
            n <= INTEGER_WORD;
        end else begin
            sum_first = first + addend;
            sum_second = second + sum_first[WIDTH-1:0];
            y = sum_first[WIDTH] + sum_second[WIDTH] - carry_last;
            first <= sum_first[WIDTH-1:0];
            second <= sum_second[WIDTH-1:0];
            carry_last <= sum_second[WIDTH];
            n <= INTEGER_WORD + y;
        end
    end
endmodule
