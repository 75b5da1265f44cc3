// SPI master tasks of the logic's testbenches

// SPI frame, mode 0
task automatic spi_frame(input logic write, input logic [6:0] address,
                         input logic [7:0] data, output logic [7:0] read_data);
    logic [15:0] frame;
    frame = {write, address, data};
    read_data = '0;
    csb = 1'b0;
    for (int i = 15; i >= 0; i--) begin
        mosi = frame[i];
        #(SCLK_HALF);
        sclk = 1'b1;
        if (i < 8)
            read_data[i] = miso;
        #(SCLK_HALF);
        sclk = 1'b0;
    end
    #(SCLK_HALF);
    csb = 1'b1;
    #(SCLK_HALF);
endtask

task automatic spi_write(input logic [6:0] address, input logic [7:0] data);
    logic [7:0] ignored;
    spi_frame(1'b1, address, data, ignored);
endtask
