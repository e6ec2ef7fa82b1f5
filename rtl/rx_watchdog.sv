// Refclk watchdog counted on lane_clk
//
// A refclk flop toggles every cycle, and lane_clk counts its own cycles since it last saw that
// beat change. After LIMIT lane_clk cycles without a change refclk is lost, and the flag holds
// until the watchdog's reset. The watchdog leaves reset on the port reset and wake alone,
// because the refclk reset synchroniser never releases when refclk is absent.
module rx_watchdog #(
    parameter int LIMIT = 64
) (
    input  logic refclk,
    input  logic ref_rst_n,
    input  logic lane_clk,
    input  logic watch_rst_n,
    output logic refclk_ok,
    output logic refclk_lost
);

    logic       beat;
    logic [1:0] run_sync;
    logic       run_n;
    logic [2:0] beat_sync;
    logic [6:0] silent;

    // refclk beat
    always_ff @(posedge refclk or negedge ref_rst_n)
        if (!ref_rst_n) beat <= 1'b0;
        else            beat <= ~beat;

    // reset synchroniser
    always_ff @(posedge lane_clk or negedge watch_rst_n)
        if (!watch_rst_n) run_sync <= '0;
        else              run_sync <= {run_sync[0], 1'b1};
    assign run_n = run_sync[1];

    // lane_clk cycles since the last beat
    always_ff @(posedge lane_clk or negedge run_n) begin
        if (!run_n) begin
            beat_sync   <= '0;
            silent      <= '0;
            refclk_ok   <= 1'b0;
            refclk_lost <= 1'b0;
        end else begin
            beat_sync <= {beat_sync[1:0], beat};
            if (beat_sync[2] != beat_sync[1]) begin
                silent <= '0;
                if (!refclk_lost)
                    refclk_ok <= 1'b1;
            end else if (silent != 7'(LIMIT)) begin
                silent <= silent + 7'd1;
            end else begin
                refclk_ok   <= 1'b0;
                refclk_lost <= 1'b1;
            end
        end
    end

endmodule
