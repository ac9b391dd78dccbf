`timescale 1ns/1ps

// Mode decision and zero calibration under one top
module witlev_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] therm,
    input  logic       t0,
    input  logic       cal,
    input  logic [2:0] bnd_mpm,
    input  logic [2:0] bnd_hpm,
    input  logic [3:0] hold,
    output logic [2:0] code,
    output logic [1:0] mode,
    output logic [6:0] trim,
    output logic       half,
    output logic       busy,
    output logic       fault
);

    witlev_mode mode_block (
        .clk     (clk),
        .rst_n   (rst_n),
        .therm   (therm),
        .bnd_mpm (bnd_mpm),
        .bnd_hpm (bnd_hpm),
        .hold    (hold),
        .code    (code),
        .mode    (mode)
    );

    // comparator 2 (tap 2) is the RF guard
    witlev_cal cal_block (
        .clk   (clk),
        .rst_n (rst_n),
        .cal   (cal),
        .t0    (t0),
        .t2    (therm[1]),
        .trim  (trim),
        .half  (half),
        .busy  (busy),
        .fault (fault)
    );

endmodule
