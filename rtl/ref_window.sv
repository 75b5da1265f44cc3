// Reference-domain tick and counter window

module ref_window (
    input  logic ref_clk,
    input  logic rst_n,

    output logic tick_toggle,

    // window handshake with the fdiv domain
    input  logic window_req,
    input  logic window_long,
    output logic window_done,

    output logic fcnt_gate,
    output logic fcnt_clear
);

    localparam int CLEAR_CYCLES = 4;
    localparam int SETTLE_CYCLES = 4;

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        GAP,
        GATE,
        SETTLE,
        DONE
    } window_state_t;

    window_state_t state;
    logic [1:0] prescale;
    logic       req_sync;
    logic       long_window;
    logic [8:0] count;

    // Toggle the tick every four reference cycles
    // The toggle moves on the falling edge, so in lock it changes half a reference period
    // away from the fdiv edges that sample it and the lock count does not dither.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            prescale <= '0;
            tick_toggle <= 1'b0;
        end else begin
            prescale <= prescale + 2'd1;
            if (prescale == 2'd3)
                tick_toggle <= ~tick_toggle;
        end
    end

    // Synchronise the request
    sync2 request_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (window_req),
        .q     (req_sync)
    );

    // Run the window
    // window_long is held by the fdiv domain while the request is high, so it is read here
    // only after the synchronised request.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            long_window <= 1'b0;
            fcnt_clear <= 1'b0;
            fcnt_gate <= 1'b0;
            window_done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    window_done <= 1'b0;
                    if (req_sync) begin
                        long_window <= window_long;
                        fcnt_clear <= 1'b1;
                        count <= 9'(CLEAR_CYCLES - 1);
                        state <= CLEAR;
                    end
                end

                CLEAR: begin
                    if (count == '0) begin
                        fcnt_clear <= 1'b0;
                        state <= GAP;
                    end else begin
                        count <= count - 9'd1;
                    end
                end

                GAP: begin
                    fcnt_gate <= 1'b1;
                    count <= long_window ? 9'd511 : 9'd255;
                    state <= GATE;
                end

                GATE: begin
                    if (count == '0) begin
                        fcnt_gate <= 1'b0;
                        count <= 9'(SETTLE_CYCLES - 1);
                        state <= SETTLE;
                    end else begin
                        count <= count - 9'd1;
                    end
                end

                SETTLE: begin
                    if (count == '0) begin
                        window_done <= 1'b1;
                        state <= DONE;
                    end else begin
                        count <= count - 9'd1;
                    end
                end

                DONE: begin
                    if (!req_sync) begin
                        window_done <= 1'b0;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
