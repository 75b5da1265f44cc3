// Logic reset testbench

`timescale 1ns/1ps

module logic_reset_tb;

    localparam real REF_HALF = 3.3333;
    localparam real FDIV_HALF = 3.61;
    localparam real SCLK_HALF = 50.0;
    localparam real RUN_NS = 40000.0;

    logic        fdiv = 1'b0;
    logic        ref_clk = 1'b0;
    logic        por_n;
    logic        rst_n;
    logic        sclk = 1'b0;
    logic        csb = 1'b1;
    logic        mosi = 1'b0;
    logic        miso;
    logic        late;
    logic        amp_hi;
    logic [10:0] fcnt_count;
    logic        vtune_low;
    logic        vtune_high;
    logic [4:0]  modulus;
    logic [4:0]  band;
    logic [4:0]  amp;
    logic [2:0]  trim;
    logic        hold;
    logic        bias_en;
    logic        cp_en;
    logic        late_clear;
    logic        fcnt_gate;
    logic        fcnt_clear;
    logic        lock;
    logic        search_fail;
    logic        amp_fail;
    logic        codes_stale;
    logic        fdiv_lost;
    logic [2:0]  reruns;

    logic        checking = 1'b0;
    int          checks = 0;
    int          unknown_checks = 0;
    int          passed = 0;
    int          failed = 0;
    string       phase_name = "power-on";
    logic        seen_release = 1'b0;
    int          switches_without_bias = 0;

    nahir_logic dut (.*);

    always #(REF_HALF) ref_clk = ~ref_clk;
    always #(FDIV_HALF) fdiv = ~fdiv;

    // Stand-ins for the analog inputs
    // amp_hi trips at code 12 and the count falls by five a band, so the searches finish.
    always_comb begin
        if (!rst_n || !por_n) begin
            amp_hi = 1'bx;
            fcnt_count = 'x;
            late = 1'bx;
            vtune_low = 1'bx;
            vtune_high = 1'bx;
        end else begin
            amp_hi = amp >= 5'd12;
            fcnt_count = fcnt_gate ? 11'd0 : 11'(975 - 5 * int'(band));
            late = 1'b0;
            vtune_low = 1'b0;
            vtune_high = 1'b0;
        end
    end

    // Check every output on every edge of every clock
    logic [32:0] outputs;

    assign outputs = {miso, modulus, band, amp, trim, hold, bias_en, cp_en, late_clear, fcnt_gate,
                      fcnt_clear, lock, search_fail, amp_fail, codes_stale, fdiv_lost, reruns};

    task automatic check_outputs(input string edge_name);
        if (checking) begin
            checks++;
            if ($isunknown(outputs)) begin
                if (unknown_checks < 5)
                    $display("  unknown output at %0.3f ns on %s in %s: modulus=%b band=%b amp=%b trim=%b hold=%b bias_en=%b cp_en=%b late_clear=%b gate=%b clear=%b lock=%b fails=%b%b%b fdiv_lost=%b reruns=%b miso=%b",
                             $realtime, edge_name, phase_name, modulus, band, amp, trim, hold,
                             bias_en, cp_en, late_clear, fcnt_gate, fcnt_clear, lock, search_fail,
                             amp_fail, codes_stale, fdiv_lost, reruns, miso);
                unknown_checks++;
            end
        end
    endtask

    always @(posedge fdiv) begin
        check_outputs("fdiv rise");
        if (checking && hold === 1'b0 && cp_en === 1'b1 && bias_en === 1'b1)
            seen_release = 1'b1;
        if (checking && cp_en === 1'b1 && bias_en !== 1'b1)
            switches_without_bias++;
    end

    always @(negedge fdiv) check_outputs("fdiv fall");
    always @(posedge ref_clk) check_outputs("ref_clk rise");
    always @(negedge ref_clk) check_outputs("ref_clk fall");
    always @(posedge sclk) check_outputs("sclk rise");
    always @(negedge sclk) check_outputs("sclk fall");

    `include "spi_frame.svh"

    task automatic record(input string name, input logic ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Write a register and read it back at once
    task automatic write_and_read(input string name, input logic [6:0] address,
                                  input logic [7:0] data);
        logic [7:0] readback;
        spi_write(address, data);
        spi_frame(1'b0, address, 8'd0, readback);
        record($sformatf("%s register 0x%02h", name, address), readback === data,
               $sformatf("read 0x%02h, wrote 0x%02h", readback, data));
    endtask

    // Program a mode with values other than the reset values, pulse rst_n and watch the outputs
    task automatic run_mode(input string name, input logic [7:0] mode_value,
                            input logic [7:0] nint_value, input logic [19:0] frac_value);
        logic [7:0] readback;
        phase_name = {name, " frames"};
        $display("mode %s: program by SPI, pulse rst_n, run %0.0f us", name, RUN_NS / 1000.0);
        write_and_read(name, 7'h01, mode_value);
        write_and_read(name, 7'h02, nint_value);
        write_and_read(name, 7'h03, {4'd0, frac_value[19:16]});
        write_and_read(name, 7'h04, frac_value[15:8]);
        write_and_read(name, 7'h05, frac_value[7:0]);
        write_and_read(name, 7'h06, 8'h06);
        write_and_read(name, 7'h07, 8'd9);
        write_and_read(name, 7'h08, 8'd12);

        phase_name = {name, " reset"};
        rst_n = 1'b0;
        #200;
        record({name, " bias_en low in reset"}, bias_en === 1'b0 && cp_en === 1'b0,
               $sformatf("bias_en=%b cp_en=%b with rst_n low", bias_en, cp_en));
        phase_name = name;
        rst_n = 1'b1;
        seen_release = 1'b0;
        switches_without_bias = 0;
        #(RUN_NS);
        record({name, " released"}, seen_release,
               "hold never fell with bias_en and cp_en high, so the run did not reach the loop's release");
        record({name, " switches only with the bias"}, switches_without_bias == 0,
               $sformatf("cp_en high with bias_en low on %0d fdiv edges", switches_without_bias));
        phase_name = {name, " frames"};
        spi_frame(1'b0, 7'h01, 8'd0, readback);
        record({name, " registers kept through rst_n"}, readback === mode_value,
               $sformatf("read 0x%02h, wrote 0x%02h", readback, mode_value));
        spi_frame(1'b0, 7'h10, 8'd0, readback);
        record({name, " status read"}, !$isunknown(readback),
               $sformatf("status 0x%02h", readback));
    endtask

    logic [7:0] readback;

    initial begin
        $display("logic reset test");

        // Power on with the clocks running and csb high
        // The resets start unknown and then fall. The outputs are checked from the fall of
        // por_n on, while the analog inputs are unknown.
        #1;
        por_n = 1'b0;
        rst_n = 1'b0;
        #0.01;
        checking = 1'b1;
        #100;
        por_n = 1'b1;
        #40;
        record("power-on values", modulus == 5'd16 && amp == 5'd31 && hold && !bias_en && !cp_en
               && !lock && !fcnt_gate && !late_clear && !fdiv_lost && reruns == 3'd0,
               $sformatf("modulus=%0d amp=%0d hold=%b bias_en=%b cp_en=%b lock=%b fdiv_lost=%b reruns=%0d",
                         modulus, amp, hold, bias_en, cp_en, lock, fdiv_lost, reruns));

        // Write every register before any frame has ended
        run_mode("band-hold", 8'h06, 8'd13, 20'hF3333);
        run_mode("integer", 8'h01, 8'd15, 20'h00000);
        run_mode("fractional", 8'h04, 8'd12, 20'h0ABCD);

        // Clear the registers with por_n, with csb low through the reset
        $display("power-on reset with the clocks running and csb low");
        phase_name = "por_n with csb low";
        csb = 1'b0;
        por_n = 1'b0;
        #200;
        por_n = 1'b1;
        #100;
        phase_name = "first frame after por_n";
        for (int i = 15; i >= 0; i--) begin
            mosi = i == 15 ? 1'b1 : (i >= 8 ? (7'h01 >> (i - 8)) & 1'b1 : (8'h06 >> i) & 1'b1);
            #(SCLK_HALF);
            sclk = 1'b1;
            #(SCLK_HALF);
            sclk = 1'b0;
        end
        #(SCLK_HALF);
        csb = 1'b1;
        #(SCLK_HALF);
        spi_frame(1'b0, 7'h01, 8'd0, readback);
        record("first write after por_n with csb low", readback === 8'h06,
               $sformatf("mode reads 0x%02h, wrote 0x06", readback));
        spi_frame(1'b0, 7'h02, 8'd0, readback);
        record("por_n clears the registers", readback === 8'd14,
               $sformatf("nint reads 0x%02h", readback));

        record("outputs known", unknown_checks == 0 && checks > 0,
               $sformatf("%0d of %0d checks saw an unknown output", unknown_checks, checks));
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
