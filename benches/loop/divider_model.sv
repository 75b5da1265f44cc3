// Behavioural MMD of the settling run

`timescale 1ns/1ps

module divider_model #(
    parameter int START_MODULUS = 14,
    parameter real PERIOD_NS = 0.478
) (
    input  logic       clock,
    input  logic [4:0] modulus,
    output logic       fdiv,
    output int         cycles
);

    int count;
    int length;
    realtime last_edge;

    initial begin
        fdiv = 1'b0;
        count = 0;
        length = START_MODULUS;
        cycles = 0;
        last_edge = -1.0e6;
    end

    // Count the /2 output. As in the MMD, the modulus written at one fdiv edge sets the
    // cycle that starts at the next, so it is read here as fdiv rises, before the MASH's
    // register moves. The start modulus stands in until the MASH has given a value.
    // The simulator's Icarus bridge resends the edges of a rejected analog step at its own
    // later time, within the step's depth, so an edge less than half a period after the last
    // one counted is a resent one and is left out. The bench checks that no step went back
    // by half a period.
    always @(posedge clock) begin
        if ($realtime - last_edge >= 0.5 * PERIOD_NS) begin
            last_edge = $realtime;
            count = count + 1;
            if (count == length / 2)
                fdiv <= 1'b0;
            if (count >= length) begin
                fdiv <= 1'b1;
                count = 0;
                cycles = cycles + 1;
                if (cycles > 2) begin
                    if (modulus < 8) begin
                        $display("error: modulus %0d below the divider's range", modulus);
                        $finish;
                    end
                    length = modulus;
                end else begin
                    length = START_MODULUS;
                end
            end
        end
    end

endmodule
