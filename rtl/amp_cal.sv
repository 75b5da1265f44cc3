// Amplitude calibration and trim

module amp_cal (
    input  logic       fdiv,
    input  logic       rst_n,
    input  logic       tick,
    input  logic       amp_hi,

    // commands from the sequencer, one cycle each
    input  logic       load,
    input  logic [4:0] load_code,
    input  logic       search,
    input  logic       trim,
    input  logic       abort,
    input  logic       clear_floor,

    output logic [4:0] code,
    output logic       done,
    output logic       fail
);

    localparam logic [4:0] STEP_TICKS = 5'd30;

    // An abort leaves the middle code, as the watchdog forces while fdiv is stopped. Code 31
    // at 2.625 V drives the oscillator's Vcb to 3.0 V.
    localparam logic [4:0] MIDDLE_CODE = 5'd16;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH_STEP,
        TRIM_STEP
    } cal_state_t;

    cal_state_t state;
    logic       amp_hi_sync;
    logic [4:0] low_code;
    logic [2:0] bit_index;
    logic [4:0] trial;
    logic [4:0] wait_ticks;
    logic       trim_second;
    logic       trim_down;
    logic [4:0] trim_start;
    logic [4:0] floor_code;
    logic       floor_valid;
    logic       trial_below_floor;

    sync2 amp_hi_synchroniser (
        .clk   (fdiv),
        .rst_n (rst_n),
        .d     (amp_hi),
        .q     (amp_hi_sync)
    );

    assign trial = low_code | (5'd1 << bit_index);
    assign trial_below_floor = floor_valid && trial <= floor_code;

    // Keep full current in place of a trial at or under the floor
    function automatic logic [4:0] applied(input logic [4:0] value);
        return (floor_valid && value <= floor_code) ? 5'd31 : value;
    endfunction

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= 5'd31;
            low_code <= '0;
            bit_index <= '0;
            wait_ticks <= '0;
            trim_second <= 1'b0;
            trim_down <= 1'b0;
            trim_start <= '0;
            floor_code <= '0;
            floor_valid <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            done <= 1'b0;

            // Remember a code that stopped the oscillator
            // The watchdog aborts a step whose code was too small to start the oscillator,
            // and the searches after it take that code and every lower one as too low.
            if (abort) begin
                if (state != IDLE && code != 5'd31 && (!floor_valid || code > floor_code)) begin
                    floor_code <= code;
                    floor_valid <= 1'b1;
                end
                state <= IDLE;
                code <= MIDDLE_CODE;
            end else if (clear_floor) begin
                floor_valid <= 1'b0;
                floor_code <= '0;
            end else begin
                case (state)
                    IDLE: begin
                        if (load) begin
                            code <= load_code;
                        end else if (search) begin
                            low_code <= '0;
                            bit_index <= 3'd4;
                            code <= applied(5'd16);
                            wait_ticks <= '0;
                            fail <= 1'b0;
                            state <= SEARCH_STEP;
                        end else if (trim) begin
                            trim_start <= code;
                            trim_second <= 1'b0;
                            trim_down <= 1'b0;
                            wait_ticks <= '0;
                            state <= TRIM_STEP;
                        end
                    end

                    // Search for the lowest code with amp_hi high, MSB first
                    SEARCH_STEP: begin
                        if (trial_below_floor) begin
                            low_code <= trial;
                            wait_ticks <= '0;
                            if (bit_index == '0) begin
                                state <= IDLE;
                                done <= 1'b1;
                                fail <= trial == 5'd31;
                                code <= (trial == 5'd31) ? 5'd31 : trial + 5'd1;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                code <= applied(trial | (5'd1 << (bit_index - 3'd1)));
                            end
                        end else if (tick && wait_ticks == STEP_TICKS - 5'd1) begin
                            wait_ticks <= '0;
                            if (bit_index == '0) begin
                                state <= IDLE;
                                done <= 1'b1;
                                if (amp_hi_sync) begin
                                    code <= trial;
                                    fail <= 1'b0;
                                end else begin
                                    code <= (trial == 5'd31) ? 5'd31 : trial + 5'd1;
                                    fail <= trial == 5'd31;
                                end
                            end else begin
                                if (!amp_hi_sync)
                                    low_code <= trial;
                                bit_index <= bit_index - 3'd1;
                                code <= applied((amp_hi_sync ? low_code : trial)
                                                | (5'd1 << (bit_index - 3'd1)));
                            end
                        end else if (tick) begin
                            wait_ticks <= wait_ticks + 5'd1;
                        end
                    end

                    // Step the code by one toward the threshold, twice at most
                    TRIM_STEP: begin
                        if (tick && wait_ticks == STEP_TICKS - 5'd1) begin
                            wait_ticks <= '0;
                            if (!trim_second) begin
                                trim_second <= 1'b1;
                                if (!amp_hi_sync && code != 5'd31) begin
                                    code <= code + 5'd1;
                                end else if (amp_hi_sync && code != 5'd0
                                             && !(floor_valid && code - 5'd1 <= floor_code)) begin
                                    code <= code - 5'd1;
                                    trim_down <= 1'b1;
                                end else begin
                                    state <= IDLE;
                                    done <= 1'b1;
                                end
                            end else begin
                                state <= IDLE;
                                done <= 1'b1;
                                if (trim_down && !amp_hi_sync)
                                    code <= trim_start;
                                else if (!trim_down && !amp_hi_sync && code != 5'd31)
                                    code <= code + 5'd1;
                            end
                        end else if (tick) begin
                            wait_ticks <= wait_ticks + 5'd1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
