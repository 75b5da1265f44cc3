// Logic and behavioural dividers of the settling run

`timescale 1ns/1ps

module settling_logic #(
    parameter int START_MODULUS = 14,
    parameter real PERIOD_NS = 0.478
) (
    input  logic        clock,
    input  logic        rst_n,
    input  logic        integer_mode,
    input  logic        dither_enable,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,
    input  logic [22:0] seed,
    output logic        fdiv,
    output logic [4:0]  modulus
);

    // The simulator's Icarus bridge runs one design a process, so the MASH and the
    // behavioural dividers share this top.
    mash core (.fdiv, .rst_n, .integer_mode, .dither_enable, .nint, .frac, .seed, .modulus);

    int cycles;

    divider_model #(.START_MODULUS(START_MODULUS), .PERIOD_NS(PERIOD_NS)) divider (
        .clock, .modulus, .fdiv, .cycles);

endmodule
