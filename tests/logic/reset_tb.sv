// Reset and mode-change test: no output unknown from the port reset on
`timescale 1ps/1ps
module reset_tb;

    logic        refclk = 1'b0, rst_n = 1'b1, wake = 1'b0, bias_ready = 1'b0, lane_clk = 1'b0;
    logic [31:0] data_lanes = '0, edge_lanes = '0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        lane_rst, dac_bypass, word_clk, word_valid, locked, failed;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic [63:0] word;
    logic [3:0]  reason;
    logic [15:0] reg_rdata;
    logic        released = 1'b0, refclk_on = 1'b1;
    int          unknown = 0, checks = 0, mode_errors = 0, bypass_errors = 0;

    rx_logic dut (.*);

    always #3200 if (refclk_on) refclk = ~refclk;

    // lane_clk only while lane_rst is low, 312.5 MHz
    always begin
        wait (lane_rst === 1'b0);
        #1600 lane_clk = 1'b1;
        #1600 lane_clk = 1'b0;
        data_lanes = $urandom;
        edge_lanes = $urandom;
    end

    task automatic check_outputs(input string clock);
        checks++;
        if ((^{lane_rst, dac_bypass, band, fine, word_clk, word, word_valid, locked, failed, reason, reg_rdata}) === 1'bx) begin
            unknown++;
            if (unknown <= 10)
                $display("unknown output at %0t ps (%s): lane_rst=%b dac_bypass=%b band=%b fine=%b word_clk=%b word_valid=%b locked=%b failed=%b reason=%b word=%h rdata=%h",
                         $time, clock, lane_rst, dac_bypass, band, fine, word_clk, word_valid, locked, failed, reason, word, reg_rdata);
        end
    endtask

    // the DAC filter's bypass is closed from wake until the settle state ends
    always @(negedge refclk) if (released && rst_n) begin
        if (dac_bypass !== (dut.sequencer.current <= 4'd2)) bypass_errors++;
    end

    always @(negedge refclk) if (released) check_outputs("refclk");
    always @(negedge lane_clk) if (released) check_outputs("lane_clk");
    always #5000 if (released) check_outputs("free");

    task automatic expect_status(input string mode, input logic want_locked, input logic want_failed,
                                 input logic [3:0] want_reason, input logic [3:0] want_state);
        reg_addr = 5'd1;
        #1;
        if (reg_rdata[0] !== want_locked || reg_rdata[1] !== want_failed || reg_rdata[5:2] !== want_reason
            || (want_state != 4'hf && reg_rdata[9:6] !== want_state)) begin
            mode_errors++;
            $display("%s: status %b at %0t ps, wanted locked %b failed %b reason %0d state %0d",
                     mode, reg_rdata, $time, want_locked, want_failed, want_reason, want_state);
        end
    endtask

    task automatic expect_stopped(input string mode);
        if (dut.band_search.busy !== 1'b0 || dut.sequencer.loop_enable !== 1'b0 || fine !== 8'd128
            || lane_rst !== 1'b1 || dac_bypass !== 1'b1) begin
            mode_errors++;
            $display("%s: not stopped at %0t ps (busy %b loop %b fine %0d lane_rst %b bypass %b)",
                     mode, $time, dut.band_search.busy, dut.sequencer.loop_enable, fine, lane_rst, dac_bypass);
        end
    endtask

    // a mode change that never comes ends the test
    initial begin
        #40000000;
        $display("reset_unknown = %0d", unknown);
        $display("RESET TEST FAIL: a mode change never came");
        $finish;
    end

    // the reset is asserted as an edge, as a power-on reset would be
    initial begin
        #1000 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        #1 released = 1'b1;

        // registers read back known values
        for (int address = 0; address < 32; address++) begin
            #3000 reg_addr = 5'(address);
        end
        #500000 bias_ready = 1'b1;
        #100000 wake = 1'b1;

        // falling wake in the band search, then a new wake and a 30 ns glitch
        wait (dut.sequencer.current == 4'd5);
        #1000000 wake = 1'b0;
        #300000 expect_stopped("falling wake in the band search");
        expect_status("falling wake in the band search", 1'b0, 1'b0, 4'd0, 4'd0);
        #700000 wake = 1'b1;
        wait (dut.sequencer.current == 4'd5);
        #300000 wake = 1'b0;
        #30000 wake = 1'b1;

        // refclk stopped in the reference lock, read without it, then a new wake
        wait (dut.sequencer.current == 4'd6);
        #300000 refclk_on = 1'b0;
        #1000000 expect_status("refclk stopped in the reference lock", 1'b0, 1'b1, 4'd7, 4'hf);
        if (fine !== 8'd128) begin
            mode_errors++;
            $display("refclk stopped: fine %0d, loops not stopped", fine);
        end
        refclk_on = 1'b1;
        #500000 expect_status("refclk back", 1'b0, 1'b1, 4'd7, 4'd11);
        wake = 1'b0;
        #500000 wake = 1'b1;

        // port reset in the middle of a training, wake held high
        wait (dut.sequencer.current == 4'd5);
        #200000 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        #500000 expect_status("port reset with wake high", 1'b0, 1'b0, 4'd0, 4'hf);

        // refclk absent at wake: port reset with refclk stopped, then wake
        wake = 1'b0;
        #100000 refclk_on = 1'b0;
        #10000 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        #500000 wake = 1'b1;
        #1000000 expect_status("refclk absent at wake", 1'b0, 1'b1, 4'd7, 4'd0);
        if (lane_rst !== 1'b0) begin
            mode_errors++;
            $display("refclk absent at wake: the divider is still held");
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $display("lane_clk_started = %0d", dut.lanes.word_clk !== 1'bx && lane_rst === 1'b0);
        $display("bypass_errors = %0d", bypass_errors);
        $display("mode_errors = %0d", mode_errors);
        if (unknown != 0 || checks < 1000 || lane_rst !== 1'b0 || bypass_errors != 0 || mode_errors != 0)
            $display("RESET TEST FAIL");
        else
            $display("RESET TEST PASS");
        $finish;
    end

endmodule
