// Reset test: port reset released long before lane_clk runs
`timescale 1ps/1ps
module reset_tb;

    logic        refclk = 1'b0, rst_n = 1'b1, wake = 1'b0, bias_ready = 1'b0, lane_clk = 1'b0;
    logic [31:0] data_lanes = '0, edge_lanes = '0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        lane_rst, dac_bypass, word_clk, word_valid, locked, failed;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic [63:0] word;
    logic [2:0]  reason;
    logic [15:0] reg_rdata;
    logic        released = 1'b0;
    int          unknown = 0, checks = 0;

    rx_logic dut (.*);

    always #3200 refclk = ~refclk;

    // lane_clk only once lane_rst has fallen, 312.5 MHz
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

    // the DAC filter's bypass is closed until the settle state ends, when lane_rst first falls
    int bypass_errors = 0;
    logic settle_ended = 1'b0;
    always @(negedge refclk) if (released) begin
        if (lane_rst === 1'b0) settle_ended = 1'b1;
        if (dac_bypass !== !settle_ended) bypass_errors++;
    end

    always @(negedge refclk) if (released) check_outputs("refclk");
    always @(negedge lane_clk) if (released) check_outputs("lane_clk");

    // the reset is asserted as an edge, as a power-on reset would be
    initial begin
        #1000 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        #1 released = 1'b1;
        // registers read back known values
        for (int address = 0; address < 16; address++) begin
            #3000 reg_addr = 4'(address);
        end
        #500000 bias_ready = 1'b1;
        #100000 wake = 1'b1;
        #6000000;
        $display("reset_checks = %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $display("lane_clk_started = %0d", dut.lanes.word_clk !== 1'bx && lane_rst === 1'b0);
        $display("bypass_errors = %0d", bypass_errors);
        if (unknown != 0 || checks < 1000 || lane_rst !== 1'b0 || bypass_errors != 0)
            $display("RESET TEST FAIL");
        else
            $display("RESET TEST PASS");
        $finish;
    end

endmodule
