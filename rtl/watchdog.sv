// fdiv watchdog

module watchdog (
    input  logic ref_clk,
    input  logic rst_n,

    // fdiv activity, toggled every four fdiv cycles
    input  logic activity_toggle,

    // start command, toggled in the SPI domain
    input  logic start_toggle,

    // handshake with the fdiv domain
    output logic starved,
    input  logic starved_ack,

    output logic fdiv_lost
);

    localparam logic [6:0] TIMEOUT_CYCLES = 7'd64;

    logic       activity_sync;
    logic       activity_last;
    logic       ack_sync;
    logic       start_sync;
    logic       start_last;
    logic [6:0] idle_count;

    sync2 activity_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (activity_toggle),
        .q     (activity_sync)
    );

    sync2 ack_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (starved_ack),
        .q     (ack_sync)
    );

    sync2 start_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (start_toggle),
        .q     (start_sync)
    );

    // Count reference cycles without an fdiv edge
    // starved stays high while fdiv is stopped and drops only once the fdiv domain has
    // acknowledged the restart, so the forced tail current outlasts the stop.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            activity_last <= 1'b0;
            idle_count <= '0;
            starved <= 1'b0;
        end else begin
            activity_last <= activity_sync;

            if (activity_sync != activity_last)
                idle_count <= '0;
            else if (idle_count != TIMEOUT_CYCLES)
                idle_count <= idle_count + 7'd1;

            if (idle_count == TIMEOUT_CYCLES && !ack_sync)
                starved <= 1'b1;
            else if (ack_sync)
                starved <= 1'b0;
        end
    end

    // Keep a record of the stop until the start command
    // start_toggle keeps its level through rst_n, so the first reads after a reset may look
    // like a command. That clears a flag that the reset has cleared already.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            start_last <= 1'b0;
            fdiv_lost <= 1'b0;
        end else begin
            start_last <= start_sync;
            if (starved)
                fdiv_lost <= 1'b1;
            else if (start_sync != start_last)
                fdiv_lost <= 1'b0;
        end
    end

endmodule
