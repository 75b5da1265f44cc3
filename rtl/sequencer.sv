// Start-up sequencer

module sequencer (
    input  logic        fdiv,
    input  logic        rst_n,
    input  logic        tick,
    input  logic        start,
    input  logic        starved,
    output logic        starved_ack,

    // register values
    input  logic [1:0]  mode,
    input  logic        dither_enable,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,
    input  logic [2:0]  trim_base,
    input  logic [4:0]  band_stored,
    input  logic [4:0]  amp_stored,

    // latched setting
    output logic        integer_mode,
    output logic        dither_latched,
    output logic [4:0]  nint_latched,
    output logic [19:0] frac_latched,
    output logic [13:0] target_coarse,
    output logic [13:0] target_fine,
    output logic [2:0]  trim,

    // amplitude calibration
    output logic        amp_load,
    output logic [4:0]  amp_load_code,
    output logic        amp_search,
    output logic        amp_trim,
    output logic        amp_abort,
    output logic        amp_clear_floor,
    input  logic        amp_done,
    input  logic        amp_cal_fail,

    // band search
    output logic        band_load,
    output logic [4:0]  band_load_code,
    output logic        band_search,
    output logic        band_abort,
    input  logic        band_done,
    input  logic        band_outside,

    // loop
    output logic        released,
    output logic        hold,
    output logic        bias_en,
    output logic        cp_en,
    output logic        lock_enable,
    input  logic        lock,
    input  logic        loss,

    output logic        search_fail,
    output logic        amp_fail,
    output logic        codes_stale,
    output logic [2:0]  reruns,
    output logic [3:0]  state_code
);

    // The bias wait is all the settling that band-hold gives the pump's UP gate, which takes
    // 2.2 us at the slow process and -40 C, so it lasts 113 ticks (3.0 us).
    localparam logic [9:0] BIAS_TICKS = 10'd113;
    localparam logic [9:0] TIMEOUT_TICKS = 10'd600;

    // Trim steps against N', in units of 2^-20
    // Each threshold sits where (14/N')^2 is half a 3 % step away from the next code.
    localparam logic [24:0] TRIM_UP_2 = 25'd14360508;
    localparam logic [24:0] TRIM_UP_1 = 25'd14571187;
    localparam logic [24:0] TRIM_DOWN_1 = 25'd14791419;
    localparam logic [24:0] TRIM_DOWN_2 = 25'd15021948;

    typedef enum logic [3:0] {
        LATCH       = 4'd0,
        BIAS_WAIT   = 4'd1,
        AMP_SEARCH  = 4'd2,
        BAND_SEARCH = 4'd3,
        AMP_TRIM    = 4'd4,
        LOCKING     = 4'd5,
        LOCKED      = 4'd6,
        STOPPED     = 4'd7,
        RERUN_WAIT  = 4'd8
    } sequence_state_t;

    sequence_state_t state;
    logic [2:0]  trim_latched;
    logic [4:0]  band_stored_latched;
    logic [4:0]  amp_stored_latched;
    logic [24:0] ratio;
    logic [9:0]  timer;
    logic        band_hold;
    logic        outside;
    logic        amp_cal_failed;
    logic        restart;
    logic        latching;
    logic        timeout;
    logic [3:0]  trim_sum;

    assign state_code = state;
    assign restart = starved && !starved_ack;
    assign timeout = tick && timer == TIMEOUT_TICKS - 10'd1;

    // Derive the targets and the pump trim from the latched setting
    // The count over 2^k reference cycles is N' x 2^(k-2), kept here in quarter counts.
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            target_coarse <= '0;
            target_fine <= '0;
            trim_sum <= 4'd4;
            trim <= 3'd4;
        end else begin
            target_coarse <= {1'b0, ratio[24:12]};
            target_fine <= ratio[24:11];

            if (ratio < TRIM_UP_2)
                trim_sum <= {1'b0, trim_latched} + 4'd2;
            else if (ratio < TRIM_UP_1)
                trim_sum <= {1'b0, trim_latched} + 4'd1;
            else if (ratio < TRIM_DOWN_1)
                trim_sum <= {1'b0, trim_latched};
            else if (ratio < TRIM_DOWN_2)
                trim_sum <= {1'b0, trim_latched} - 4'd1;
            else
                trim_sum <= {1'b0, trim_latched} - 4'd2;

            if (trim_sum[3])
                trim <= (trim_sum > 4'd9) ? 3'd0 : 3'd7;
            else
                trim <= trim_sum[2:0];
        end
    end

    // Latch the setting
    // latching is its own flop, because it enables some sixty flops. Mode 3 is taken as
    // fractional, and ratio (N' = NINT + FRAC/2^20) leaves FRAC out in integer mode.
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            integer_mode <= 1'b0;
            band_hold <= 1'b0;
            ratio <= {5'd14, 20'd0};
            dither_latched <= 1'b0;
            nint_latched <= 5'd14;
            frac_latched <= '0;
            trim_latched <= 3'd4;
            band_stored_latched <= 5'd16;
            amp_stored_latched <= 5'd16;
        end else if (latching) begin
            integer_mode <= mode == 2'd1;
            band_hold <= mode == 2'd2;
            ratio <= {nint, mode == 2'd1 ? 20'd0 : frac};
            dither_latched <= dither_enable;
            nint_latched <= nint;
            frac_latched <= frac;
            trim_latched <= trim_base;
            band_stored_latched <= band_stored;
            amp_stored_latched <= amp_stored;
        end
    end

    // Acknowledge the watchdog
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n)
            starved_ack <= 1'b0;
        else
            starved_ack <= starved;
    end

    // Step the sequence
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            state <= LATCH;
            timer <= '0;
            latching <= 1'b1;
            released <= 1'b0;
            hold <= 1'b1;
            bias_en <= 1'b0;
            cp_en <= 1'b0;
            lock_enable <= 1'b0;
            search_fail <= 1'b0;
            amp_fail <= 1'b0;
            codes_stale <= 1'b0;
            reruns <= '0;
            outside <= 1'b0;
            amp_cal_failed <= 1'b0;
            amp_load <= 1'b0;
            amp_load_code <= 5'd31;
            amp_search <= 1'b0;
            amp_trim <= 1'b0;
            amp_abort <= 1'b0;
            amp_clear_floor <= 1'b0;
            band_load <= 1'b0;
            band_load_code <= 5'd16;
            band_search <= 1'b0;
            band_abort <= 1'b0;
        end else begin
            amp_load <= 1'b0;
            amp_search <= 1'b0;
            amp_trim <= 1'b0;
            amp_abort <= 1'b0;
            amp_clear_floor <= 1'b0;
            band_load <= 1'b0;
            band_search <= 1'b0;
            band_abort <= 1'b0;

            if (tick)
                timer <= timer + 10'd1;

            if (start) begin
                // Start command: new setting, clean flags, full sequence
                amp_abort <= 1'b1;
                band_abort <= 1'b1;
                search_fail <= 1'b0;
                amp_fail <= 1'b0;
                codes_stale <= 1'b0;
                reruns <= '0;
                outside <= 1'b0;
                amp_cal_failed <= 1'b0;
                released <= 1'b0;
                hold <= 1'b1;
                cp_en <= 1'b0;
                lock_enable <= 1'b0;
                latching <= 1'b1;
                state <= LATCH;
            end else if (restart) begin
                // fdiv stopped: the whole sequence again from band 16, flags kept
                // The aborts leave band 16 and the middle amp code. Stored codes that let the
                // oscillator stop are not trusted again.
                amp_abort <= 1'b1;
                band_abort <= 1'b1;
                if (band_hold)
                    codes_stale <= 1'b1;
                released <= 1'b0;
                hold <= 1'b1;
                cp_en <= 1'b0;
                lock_enable <= 1'b0;
                timer <= '0;
                state <= BIAS_WAIT;
            end else begin
                case (state)
                    LATCH: begin
                        // Enable the pump's bias with the bias wait
                        // Band-hold releases the loop straight from the bias wait, so the bias
                        // starts here to settle before any release. It stays on through start
                        // commands, restarts and reruns, while cp_en keeps the switches idle.
                        bias_en <= 1'b1;
                        latching <= 1'b0;
                        amp_clear_floor <= 1'b1;
                        band_load <= 1'b1;
                        band_load_code <= 5'd16;
                        timer <= '0;
                        state <= BIAS_WAIT;
                    end

                    BIAS_WAIT: begin
                        if (tick && timer == BIAS_TICKS - 10'd1) begin
                            if (band_hold && !codes_stale) begin
                                amp_load <= 1'b1;
                                amp_load_code <= amp_stored_latched;
                                band_load <= 1'b1;
                                band_load_code <= band_stored_latched;
                                outside <= 1'b0;
                                released <= 1'b1;
                                hold <= 1'b0;
                                cp_en <= 1'b1;
                                lock_enable <= 1'b1;
                                timer <= '0;
                                state <= LOCKING;
                            end else begin
                                amp_search <= 1'b1;
                                state <= AMP_SEARCH;
                            end
                        end
                    end

                    // Search the band even after a failed calibration, which is kept for later
                    AMP_SEARCH: begin
                        if (amp_done) begin
                            amp_cal_failed <= amp_cal_fail;
                            band_search <= 1'b1;
                            state <= BAND_SEARCH;
                        end
                    end

                    // Trim at the new band, or calibrate again there after a failure
                    // The swing depends on the band, so a calibration that failed at band 16
                    // can pass at the band that the search found.
                    BAND_SEARCH: begin
                        if (band_done) begin
                            outside <= band_outside;
                            if (amp_cal_failed)
                                amp_search <= 1'b1;
                            else
                                amp_trim <= 1'b1;
                            state <= AMP_TRIM;
                        end
                    end

                    // Release the loop, or go back to the stop that a restart left
                    AMP_TRIM: begin
                        if (amp_done) begin
                            amp_cal_failed <= amp_cal_failed && amp_cal_fail;
                            released <= 1'b1;
                            hold <= 1'b0;
                            cp_en <= 1'b1;
                            lock_enable <= !(search_fail || amp_fail);
                            timer <= '0;
                            if (search_fail || amp_fail)
                                state <= STOPPED;
                            else
                                state <= LOCKING;
                        end
                    end

                    LOCKING, LOCKED: begin
                        if (state == LOCKING && lock) begin
                            state <= LOCKED;
                        end else if (state == LOCKING && timeout && (outside || amp_cal_failed)) begin
                            // No lock at an end band or after a failed calibration: stop released
                            search_fail <= outside;
                            amp_fail <= amp_cal_failed;
                            lock_enable <= 1'b0;
                            state <= STOPPED;
                        end else if ((state == LOCKING && timeout) || (state == LOCKED && loss)) begin
                            // Hold vtune for the bias time, then search again
                            released <= 1'b0;
                            hold <= 1'b1;
                            cp_en <= 1'b0;
                            lock_enable <= 1'b0;
                            if (reruns != '1)
                                reruns <= reruns + 3'd1;
                            timer <= '0;
                            state <= RERUN_WAIT;
                        end
                    end

                    // Search again, or calibrate first in band-hold and after a failed calibration
                    // C1 takes up to 2 us to reach the hold level, so the count waits the bias
                    // time.
                    RERUN_WAIT: begin
                        if (tick && timer == BIAS_TICKS - 10'd1) begin
                            if (band_hold || amp_cal_failed) begin
                                if (band_hold)
                                    codes_stale <= 1'b1;
                                amp_search <= 1'b1;
                                state <= AMP_SEARCH;
                            end else begin
                                band_search <= 1'b1;
                                state <= BAND_SEARCH;
                            end
                        end
                    end

                    // A failed search or calibration waits here for the start command
                    STOPPED: ;

                    default: state <= LATCH;
                endcase
            end
        end
    end

endmodule
