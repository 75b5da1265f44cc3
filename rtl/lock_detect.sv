// Lock and loss-of-lock detector

module lock_detect (
    input  logic fdiv,
    input  logic rst_n,
    input  logic enable,
    input  logic tick,
    input  logic late,

    // vtune outside its window, already synchronised
    input  logic window_flag,

    output logic late_clear,
    output logic lock,
    output logic loss
);

    localparam logic [5:0] WINDOW_TICKS = 6'd63;
    localparam logic [9:0] COUNT_LOW = 10'd254;
    localparam logic [9:0] COUNT_HIGH = 10'd256;

    // The window flag must stay set for FLAG_TICKS ticks (26.7 ns each) to drop lock. A
    // 0.2-cycle reference step at the worst corner and lock point holds it set for 1.76 us in
    // the model, with the tuning curves measured from 0.15 to 1.05 V, so 150 ticks (4.0 us)
    // leave 2.2 us of margin.
    localparam logic [7:0] FLAG_TICKS = 8'd150;

    // late must be read in LATE_BLOCKS blocks of 64 fdiv cycles in a row to drop lock. The
    // same step gives late reads over 0.40 us at most, and 8 blocks last about 3.4 us.
    localparam logic [3:0] LATE_BLOCKS = 4'd8;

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
    logic [7:0] flag_ticks;
    logic       flag_long;
    logic [5:0] block_cycles;
    logic       block_late;
    logic [3:0] late_blocks;
    logic       late_long;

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

    // Time the window flag
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            flag_ticks <= '0;
            flag_long <= 1'b0;
        end else if (!enable || !window_flag) begin
            flag_ticks <= '0;
            flag_long <= 1'b0;
        end else if (tick && !flag_long) begin
            flag_ticks <= flag_ticks + 8'd1;
            flag_long <= flag_ticks == FLAG_TICKS - 8'd1;
        end
    end

    // Count blocks of 64 fdiv cycles that hold a late read
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            block_cycles <= '0;
            block_late <= 1'b0;
            late_blocks <= '0;
            late_long <= 1'b0;
        end else if (!enable) begin
            block_cycles <= '0;
            block_late <= 1'b0;
            late_blocks <= '0;
            late_long <= 1'b0;
        end else begin
            block_cycles <= block_cycles + 6'd1;
            if (block_cycles == '1) begin
                block_late <= late_event;
                if (!(block_late || late_event))
                    late_blocks <= '0;
                else if (late_blocks != LATE_BLOCKS)
                    late_blocks <= late_blocks + 4'd1;
            end else if (late_event) begin
                block_late <= 1'b1;
            end
            late_long <= late_blocks == LATE_BLOCKS;
        end
    end

    // Count fdiv cycles over 256 reference cycles
    assign window_end = tick && window_active && window_ticks == WINDOW_TICKS;
    assign count_good = window_cycles >= COUNT_LOW && window_cycles <= COUNT_HIGH;
    assign window_good = window_end && window_clean && !late_event && !window_flag && count_good;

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
                    window_clean <= !late_event && !window_flag;
                end else begin
                    if (tick)
                        window_ticks <= window_ticks + 6'd1;
                    if (window_cycles != '1)
                        window_cycles <= window_cycles + 10'd1;
                    if (late_event || window_flag)
                        window_clean <= 1'b0;
                end

                // Lock on two clean windows in a row
                // A loop that slips by 10 MHz can stay free of late for up to 287 reference
                // cycles once after release, so a single clean window is not enough.
                // window_cycles holds one less than the fdiv cycles in the window.
                if (window_end)
                    previous_good <= window_good;

                if (lock && (flag_long || late_long || (window_end && !count_good))) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                end else if (!lock && window_good && previous_good) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule
