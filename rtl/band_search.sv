// Band search

module band_search (
    input  logic        fdiv,
    input  logic        rst_n,

    // commands from the sequencer, one cycle each
    input  logic        load,
    input  logic [4:0]  load_band,
    input  logic        search,
    input  logic        abort,

    // targets in quarter counts, over 2^8 and 2^9 reference cycles
    input  logic [13:0] target_coarse,
    input  logic [13:0] target_fine,

    // window handshake with the reference domain
    output logic        window_req,
    output logic        window_long,
    input  logic        window_done,
    input  logic [10:0] fcnt_count,

    output logic [4:0]  band,
    output logic        done,

    // the target lies past the centre of the end band that the search ended at
    output logic        outside
);

    typedef enum logic [2:0] {
        IDLE,
        COARSE,
        FINE_UPPER,
        FINE_LOWER,
        CHOOSE
    } search_state_t;

    search_state_t state;
    logic        done_sync;
    logic        window_open;
    logic [10:0] count;
    logic        count_valid;
    logic [4:0]  fast_band;
    logic [2:0]  bit_index;
    logic [4:0]  trial;
    logic [14:0] error_upper;
    logic [14:0] error_lower;
    logic [14:0] error_now;
    logic        too_fast;
    logic        too_fast_fine;
    logic        busy;

    sync2 done_synchroniser (
        .clk   (fdiv),
        .rst_n (rst_n),
        .d     (window_done),
        .q     (done_sync)
    );

    // Count one window
    // fcnt_count is stable from the fall of the gate until the next clear, and the reference
    // domain raises window_done after the gate has fallen, so it is sampled here directly.
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            window_req <= 1'b0;
            window_open <= 1'b0;
            count <= '0;
            count_valid <= 1'b0;
        end else begin
            count_valid <= 1'b0;
            if (abort) begin
                window_req <= 1'b0;
                window_open <= 1'b0;
            end else if (window_open) begin
                if (window_req && done_sync) begin
                    count <= fcnt_count;
                    window_req <= 1'b0;
                end else if (!window_req && !done_sync) begin
                    window_open <= 1'b0;
                    count_valid <= 1'b1;
                end
            end else if (busy && state != CHOOSE && !count_valid && !done) begin
                if (!done_sync) begin
                    window_req <= 1'b1;
                    window_open <= 1'b1;
                end
            end
        end
    end

    assign window_long = state == FINE_UPPER || state == FINE_LOWER;
    assign busy = state != IDLE;
    assign trial = fast_band | (5'd1 << bit_index);

    // Compare with the target
    // A higher band switches in more capacitance, so a count above the target asks for a
    // higher band.
    assign too_fast = {2'b00, count, 2'b00} > {1'b0, target_coarse};
    assign too_fast_fine = {2'b00, count, 2'b00} > {1'b0, target_fine};
    assign error_now = too_fast_fine
                     ? {2'b00, count, 2'b00} - {1'b0, target_fine}
                     : {1'b0, target_fine} - {2'b00, count, 2'b00};

    // Search, MSB first, then take the nearer of the two bands around the target
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            band <= 5'd16;
            fast_band <= '0;
            bit_index <= '0;
            error_upper <= '0;
            error_lower <= '0;
            done <= 1'b0;
            outside <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                state <= IDLE;
                band <= 5'd16;
            end else begin
                case (state)
                    IDLE: begin
                        if (load) begin
                            band <= load_band;
                        end else if (search) begin
                            fast_band <= '0;
                            bit_index <= 3'd4;
                            band <= 5'd16;
                            outside <= 1'b0;
                            state <= COARSE;
                        end
                    end

                    COARSE: begin
                        if (count_valid) begin
                            if (too_fast)
                                fast_band <= trial;
                            if (bit_index != '0) begin
                                bit_index <= bit_index - 3'd1;
                                band <= (too_fast ? trial : fast_band) | (5'd1 << (bit_index - 3'd1));
                            end else if (too_fast && trial == 5'd31) begin
                                band <= 5'd31;
                                outside <= 1'b1;
                                done <= 1'b1;
                                state <= IDLE;
                            end else begin
                                band <= (too_fast ? trial : fast_band) + 5'd1;
                                state <= FINE_UPPER;
                            end
                        end
                    end

                    FINE_UPPER: begin
                        if (count_valid) begin
                            error_upper <= error_now;
                            band <= band - 5'd1;
                            state <= FINE_LOWER;
                        end
                    end

                    FINE_LOWER: begin
                        if (count_valid) begin
                            error_lower <= error_now;
                            state <= CHOOSE;
                        end
                    end

                    // Band 0 counted slow as well leaves the target above every band
                    CHOOSE: begin
                        done <= 1'b1;
                        state <= IDLE;
                        if (band == 5'd0 && error_lower != '0 && !too_fast_fine) begin
                            outside <= 1'b1;
                        end else if (error_upper < error_lower) begin
                            band <= band + 5'd1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
