// Logic of the transistor run with a reference step

`timescale 1ns/1fs

module step_logic #(
    parameter real PERIOD_NS = 6.6666667,
    parameter real RATIO = 13.95,
    parameter real MEAN_ERROR = 0.0,
    parameter int ALIGN_EDGE = 6,
    parameter int STEP_EDGE = 1,
    parameter real STEP_NS = 0.1
) (
    input  logic        fdiv,
    input  logic        rst_n,
    input  logic        integer_mode,
    input  logic        dither_enable,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,
    input  logic [22:0] seed,
    input  logic        reference_in,
    output logic [4:0]  modulus,
    output logic        reference,
    output logic        aligned
);

    // The simulator's Icarus bridge runs one design a process, so the MASH and the bench's
    // reference share this top.
    mash core (.fdiv, .rst_n, .integer_mode, .dither_enable, .nint, .frac, .seed, .modulus);

    reference_aligner #(.PERIOD_NS(PERIOD_NS), .RATIO(RATIO), .MEAN_ERROR(MEAN_ERROR),
        .ALIGN_EDGE(ALIGN_EDGE), .STEP_EDGE(STEP_EDGE), .STEP_NS(STEP_NS)) aligner (
        .fdiv, .rst_n, .modulus, .reference_in, .reference, .aligned);

endmodule
