// SPI register block

module spi_registers (
    input  logic        por_n,
    input  logic        sclk,
    input  logic        csb,
    input  logic        mosi,
    output logic        miso,

    // register values, quasi-static to the other domains
    output logic [1:0]  mode,
    output logic        dither_enable,
    output logic [4:0]  nint,
    output logic [19:0] frac,
    output logic [2:0]  trim_base,
    output logic [4:0]  band_stored,
    output logic [4:0]  amp_stored,
    output logic        start_toggle,

    // status from the fdiv domain
    input  logic        lock,
    input  logic        search_fail,
    input  logic        amp_fail,
    input  logic        codes_stale,
    input  logic        fdiv_lost,
    input  logic [2:0]  reruns,
    input  logic [4:0]  band,
    input  logic [4:0]  amp,
    input  logic [3:0]  state
);

    localparam logic [6:0] ADDR_CONTROL     = 7'h00;
    localparam logic [6:0] ADDR_MODE        = 7'h01;
    localparam logic [6:0] ADDR_NINT        = 7'h02;
    localparam logic [6:0] ADDR_FRAC_HIGH   = 7'h03;
    localparam logic [6:0] ADDR_FRAC_MID    = 7'h04;
    localparam logic [6:0] ADDR_FRAC_LOW    = 7'h05;
    localparam logic [6:0] ADDR_TRIM        = 7'h06;
    localparam logic [6:0] ADDR_BAND_STORED = 7'h07;
    localparam logic [6:0] ADDR_AMP_STORED  = 7'h08;
    localparam logic [6:0] ADDR_STATUS      = 7'h10;
    localparam logic [6:0] ADDR_BAND        = 7'h11;
    localparam logic [6:0] ADDR_AMP         = 7'h12;
    localparam logic [6:0] ADDR_STATE       = 7'h13;

    logic        frame_toggle;
    logic        frame_seen;
    logic        frame_new;
    logic [4:0]  bit_count;
    logic [14:0] shift;
    logic [15:0] frame;
    logic [6:0]  read_address;
    logic [7:0]  read_value;
    logic [7:0]  read_data;
    logic        miso_q;
    logic [21:0] status_sync;

    // Mark the end of each frame
    // Every flop of the block is reset from por_n's level alone. A reset from csb would not
    // take effect while csb sits high through power-on, so the end of a frame is a toggle
    // on csb's rise instead, and the first sclk edge after it starts the count again.
    always_ff @(posedge csb or negedge por_n) begin
        if (!por_n)
            frame_toggle <= 1'b0;
        else
            frame_toggle <= ~frame_toggle;
    end

    assign frame_new = frame_toggle != frame_seen;

    // Count the bits of the frame
    always_ff @(posedge sclk or negedge por_n) begin
        if (!por_n) begin
            frame_seen <= 1'b0;
            bit_count <= '0;
        end else begin
            frame_seen <= frame_toggle;
            if (frame_new)
                bit_count <= 5'd1;
            else if (bit_count != 5'd16)
                bit_count <= bit_count + 5'd1;
        end
    end

    // Shift in, MSB first
    always_ff @(posedge sclk or negedge por_n) begin
        if (!por_n)
            shift <= '0;
        else
            shift <= {shift[13:0], mosi};
    end

    assign frame = {shift, mosi};

    // Write on the sixteenth rising edge
    always_ff @(posedge sclk or negedge por_n) begin
        if (!por_n) begin
            mode <= 2'd0;
            dither_enable <= 1'b1;
            nint <= 5'd14;
            frac <= '0;
            trim_base <= 3'd4;
            band_stored <= 5'd16;
            amp_stored <= 5'd16;
            start_toggle <= 1'b0;
        end else if (!csb && !frame_new && bit_count == 5'd15 && frame[15]) begin
            case (frame[14:8])
                ADDR_CONTROL:     if (frame[0]) start_toggle <= ~start_toggle;
                ADDR_MODE:        {dither_enable, mode} <= frame[2:0];
                ADDR_NINT:        nint <= frame[4:0];
                ADDR_FRAC_HIGH:   frac[19:16] <= frame[3:0];
                ADDR_FRAC_MID:    frac[15:8] <= frame[7:0];
                ADDR_FRAC_LOW:    frac[7:0] <= frame[7:0];
                ADDR_TRIM:        trim_base <= frame[2:0];
                ADDR_BAND_STORED: band_stored <= frame[4:0];
                ADDR_AMP_STORED:  amp_stored <= frame[4:0];
                default: ;
            endcase
        end
    end

    // Bring the status into sclk
    // A frame gives seven sclk edges before the read data is loaded, enough for the two
    // flops. band and amp may change mid-frame only while the sequencer is searching.
    sync2 #(.WIDTH(22)) status_synchroniser (
        .clk   (sclk),
        .rst_n (por_n),
        .d     ({reruns, fdiv_lost, state, amp, band, codes_stale, amp_fail, search_fail, lock}),
        .q     (status_sync)
    );

    // Select the read data
    logic [7:0] frac_high_value, frac_mid_value, frac_low_value;
    logic [7:0] status_value, band_value, amp_value, state_value;

    assign read_address = frame[6:0];
    assign frac_high_value = {4'd0, frac[19:16]};
    assign frac_mid_value = frac[15:8];
    assign frac_low_value = frac[7:0];
    assign status_value = {status_sync[21:18], status_sync[3:0]};
    assign band_value = {3'd0, status_sync[8:4]};
    assign amp_value = {3'd0, status_sync[13:9]};
    assign state_value = {4'd0, status_sync[17:14]};

    always_comb begin
        case (read_address)
            ADDR_MODE:        read_value = {5'd0, dither_enable, mode};
            ADDR_NINT:        read_value = {3'd0, nint};
            ADDR_FRAC_HIGH:   read_value = frac_high_value;
            ADDR_FRAC_MID:    read_value = frac_mid_value;
            ADDR_FRAC_LOW:    read_value = frac_low_value;
            ADDR_TRIM:        read_value = {5'd0, trim_base};
            ADDR_BAND_STORED: read_value = {3'd0, band_stored};
            ADDR_AMP_STORED:  read_value = {3'd0, amp_stored};
            ADDR_STATUS:      read_value = status_value;
            ADDR_BAND:        read_value = band_value;
            ADDR_AMP:         read_value = amp_value;
            ADDR_STATE:       read_value = state_value;
            default:          read_value = 8'd0;
        endcase
    end

    // Load the read data after the address
    always_ff @(posedge sclk or negedge por_n) begin
        if (!por_n)
            read_data <= '0;
        else if (!csb && !frame_new && bit_count == 5'd7)
            read_data <= read_value;
    end

    // Shift out on the falling edges of bits 7 to 0
    always_ff @(negedge sclk or negedge por_n) begin
        if (!por_n)
            miso_q <= 1'b0;
        else if (bit_count >= 5'd8 && bit_count <= 5'd15)
            miso_q <= read_data[3'd7 - bit_count[2:0]];
        else
            miso_q <= 1'b0;
    end

    assign miso = miso_q & ~csb;

endmodule
