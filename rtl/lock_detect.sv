// Lock and loss-of-lock detector

module lock_detect (
    input  logic fdiv,
    input  logic rst_n,
    input  logic enable,
    input  logic tick,
    input  logic late,

    output logic late_clear,
    output logic lock,
    output logic loss
);

    localparam logic [5:0] WINDOW_TICKS = 6'd63;
    localparam logic [9:0] COUNT_LOW = 10'd254;
    localparam logic [9:0] COUNT_HIGH = 10'd256;
    localparam logic [6:0] BURST_CYCLES = 7'd64;

    logic       late_sync;
    logic [1:0] ignore_reads;
    logic       late_event;
    logic       window_active;
    logic [5:0] window_ticks;
    logic [9:0] window_cycles;
    logic       window_clean;
    logic       window_good;
    logic       previous_good;
    logic       window_end;
    logic       count_good;
    logic [6:0] event_age [3];
    logic       burst;

    sync2 late_synchroniser (
        .clk   (fdiv),
        .rst_n (rst_n),
        .d     (late),
        .q     (late_sync)
    );

    // Read late and clear it
    // The synchroniser still holds the old flag for the two reads after a clear, so those
    // reads are skipped. late_clear is high for one cycle and is low again by the next read.
    assign late_event = late_sync && ignore_reads == '0;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            late_clear <= 1'b0;
            ignore_reads <= '0;
        end else begin
            late_clear <= late_event;
            if (late_event)
                ignore_reads <= 2'd2;
            else if (ignore_reads != '0)
                ignore_reads <= ignore_reads - 2'd1;
        end
    end

    // Track the ages of the last three late events
    assign burst = late_event && event_age[2] < BURST_CYCLES - 7'd1;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 3; i++)
                event_age[i] <= BURST_CYCLES;
        end else if (!enable) begin
            for (int i = 0; i < 3; i++)
                event_age[i] <= BURST_CYCLES;
        end else if (late_event) begin
            event_age[2] <= (event_age[1] == BURST_CYCLES) ? BURST_CYCLES : event_age[1] + 7'd1;
            event_age[1] <= (event_age[0] == BURST_CYCLES) ? BURST_CYCLES : event_age[0] + 7'd1;
            event_age[0] <= '0;
        end else begin
            for (int i = 0; i < 3; i++)
                if (event_age[i] != BURST_CYCLES)
                    event_age[i] <= event_age[i] + 7'd1;
        end
    end

    // Count fdiv cycles over 256 reference cycles
    assign window_end = tick && window_active && window_ticks == WINDOW_TICKS;
    assign count_good = window_cycles >= COUNT_LOW && window_cycles <= COUNT_HIGH;
    assign window_good = window_end && window_clean && !late_event && count_good;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            window_active <= 1'b0;
            window_ticks <= '0;
            window_cycles <= '0;
            window_clean <= 1'b0;
            previous_good <= 1'b0;
            lock <= 1'b0;
            loss <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!enable) begin
                window_active <= 1'b0;
                window_ticks <= '0;
                window_cycles <= '0;
                window_clean <= 1'b0;
                previous_good <= 1'b0;
                lock <= 1'b0;
            end else begin
                if (tick && (!window_active || window_ticks == WINDOW_TICKS)) begin
                    window_active <= 1'b1;
                    window_ticks <= '0;
                    window_cycles <= '0;
                    window_clean <= !late_event;
                end else begin
                    if (tick)
                        window_ticks <= window_ticks + 6'd1;
                    if (window_cycles != '1)
                        window_cycles <= window_cycles + 10'd1;
                    if (late_event)
                        window_clean <= 1'b0;
                end

                // Lock on two clean windows in a row, lose it on a burst or a bad count
                // A loop that slips by 10 MHz can stay free of late for up to 287 reference
                // cycles once after release, so a single clean window is not enough.
                // window_cycles holds one less than the fdiv cycles in the window.
                if (window_end)
                    previous_good <= window_good;

                if (lock && (burst || (window_end && !count_good))) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                end else if (!lock && window_good && previous_good) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule
