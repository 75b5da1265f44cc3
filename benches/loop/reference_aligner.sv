// Reference aligned to the divider

`timescale 1ns/1fs

module reference_aligner #(
    parameter real PERIOD_NS = 6.6666667,
    parameter real RATIO = 13.95,
    parameter real MEAN_ERROR = 0.0,
    parameter int ALIGN_EDGE = 6,
    parameter int STEP_EDGE = 1,
    parameter real STEP_NS = 0.1
) (
    input  logic       fdiv,
    input  logic       rst_n,
    input  logic [4:0] modulus,
    input  logic       reference_in,
    output logic       reference,
    output logic       aligned
);

    int edges;
    realtime last_edge;
    realtime lag;
    realtime origin;
    real accumulated;
    real cycle_modulus;
    logic cycle_counted;
    logic clocked;
    event start;

    initial begin
        reference = 1'b0;
        aligned = 1'b0;
        edges = 0;
        last_edge = -1.0e9;
        lag = 0.0;
        accumulated = 0.0;
        cycle_modulus = 0.0;
        cycle_counted = 1'b0;
        clocked = 1'b0;
    end

    // Measure how late the reference reaches the PFD while it follows fdiv
    always @(posedge reference_in) begin
        if (edges > 1 && !aligned)
            lag = $realtime - last_edge;
    end

    // Follow fdiv through the start-up, and sum the MASH's modulus error from its reset. The
    // modulus present at an fdiv edge sets the cycle that starts there, and it is the MASH's
    // own once the MASH was clocked at the edge before. Every edge counts here as it does in
    // the MASH, the dividers' start-up glitches too.
    always @(posedge fdiv) begin
        last_edge = $realtime;
        edges = edges + 1;
        if (cycle_counted)
            accumulated = accumulated + cycle_modulus - RATIO;
        cycle_modulus = modulus;
        cycle_counted = clocked;
        clocked = rst_n;

        if (edges <= ALIGN_EDGE)
            reference = 1'b1;
        if (edges == ALIGN_EDGE) begin
            reference <= #(0.5 * PERIOD_NS) 1'b0;
            // place the reference where fdiv would be with the MASH's error at its mean
            origin = $realtime - (accumulated - MEAN_ERROR) * PERIOD_NS / RATIO - lag;
            aligned = 1'b1;
            -> start;
        end
    end

    // Copy fdiv's level until the alignment, so that every edge of the dividers' power-up
    // reaches the PFD in a pair and the pump, which stands from the start, sees no long pulse
    always @(negedge fdiv) begin
        if (edges < ALIGN_EDGE)
            reference = 1'b0;
    end

    // Run at the reference period from the alignment, and step the phase at edge STEP_EDGE
    initial begin
        @(start);
        for (int k = 1; ; k++) begin
            #(origin + k * PERIOD_NS + ((k >= STEP_EDGE) ? STEP_NS : 0.0) - $realtime);
            reference = 1'b1;
            #(0.5 * PERIOD_NS);
            reference = 1'b0;
        end
    end

endmodule
