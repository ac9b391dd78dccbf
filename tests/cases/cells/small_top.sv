`timescale 1ns/1ps

// Small top for the cell converter's tests
module small_top (
    input  logic       clk,
    input  logic [1:0] data,
    output logic       flag,
    output logic [1:0] word
);
endmodule
