// TEAL receive logic
//
// The sequencer, band search and registers run on refclk from the port reset. The lane_clk and
// word_clk domains stay in asynchronous reset until the sequencer has seen lane_clk run after
// wake and the watchdog has seen refclk, and leave it through reset synchronisers in their own
// clocks. The divider and the refclk watchdog are released by the port reset and wake alone,
// so a missing refclk is still counted on lane_clk and shows in the status.
module rx_logic (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        wake,
    input  logic        bias_ready,
    input  logic        lane_clk,
    input  logic [31:0] data_lanes,
    input  logic [31:0] edge_lanes,
    output logic        lane_rst,
    output logic        dac_bypass,
    output logic [4:0]  band,
    output logic [7:0]  fine,
    output logic        word_clk,
    output logic [63:0] word,
    output logic        word_valid,
    output logic        locked,
    output logic        failed,
    output logic [3:0]  reason,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata
);

    logic        ref_rst_n, lane_rst_n, word_rst_n;
    logic [1:0]  ref_reset_sync, lane_reset_sync, word_reset_sync;
    logic        lane_enable, loop_enable, data_mode, check_request;
    logic [1:0]  loop_enable_sync, data_mode_sync, check_request_sync;
    logic [3:0]  state;
    logic [7:0]  lane_count, band_count;
    logic        band_start, band_busy, band_done, band_out_of_range;
    logic [63:0] edge_word;
    logic signed [1:0] vote;
    logic signed [4:0] ref_error;
    logic        ref_inner, check_done;
    logic [12:0] transitions, equal_match, equal_mismatch, prbs_window;
    logic [7:0]  inner_words, rail_words;
    logic signed [7:0] vote_sum, ref_sum;
    logic [6:0]  word_errors;
    logic        rail;
    logic        band_stop, refclk_ok, refclk_lost, watch_rst_n;
    logic        sequencer_locked, sequencer_failed;
    logic [3:0]  sequencer_reason;
    logic        quiet, prbs_monitor;
    logic [4:0]  lost_cause;
    logic [3:0]  relocks;
    logic [15:0] frequency_error, monitor_windows, frequency_window;
    logic [7:0]  imbalance_limit;
    logic [3:0]  frequency_limit;
    logic [13:0] loop_word;
    logic        wake_register, prbs_clear_toggle, copy_request, copy_done;
    logic [15:0] copy_errors;
    logic        copy_all_zero, copy_all_one;
    logic [15:0] kp_ref, ki_ref, kp_data, ki_data;
    logic [7:0]  ref_gear_words, acquire_words;
    logic [1:0]  acquire_shift;
    logic [15:0] settle_cycles, bias_timeout, min_transitions, min_equal, retries, data_cycles;

    // reset synchronisers
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    assign ref_rst_n = ref_reset_sync[1];

    // divider and watchdog from the port reset and wake
    assign watch_rst_n = rst_n & (wake | wake_register);
    assign lane_rst    = ~watch_rst_n;

    logic lane_hold_n;
    assign lane_hold_n = rst_n & lane_enable & refclk_ok;

    always_ff @(posedge lane_clk or negedge lane_hold_n)
        if (!lane_hold_n) lane_reset_sync <= '0;
        else              lane_reset_sync <= {lane_reset_sync[0], 1'b1};
    assign lane_rst_n = lane_reset_sync[1];

    always_ff @(posedge word_clk or negedge lane_rst_n)
        if (!lane_rst_n) word_reset_sync <= '0;
        else             word_reset_sync <= {word_reset_sync[0], 1'b1};
    assign word_rst_n = word_reset_sync[1];

    // sequencer levels into word_clk
    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            loop_enable_sync   <= '0;
            data_mode_sync     <= '0;
            check_request_sync <= '0;
        end else begin
            loop_enable_sync   <= {loop_enable_sync[0], loop_enable};
            data_mode_sync     <= {data_mode_sync[0], data_mode};
            check_request_sync <= {check_request_sync[0], check_request};
        end
    end

    // status as read, valid with refclk stopped
    assign locked = sequencer_locked & refclk_ok;
    assign failed = sequencer_failed | refclk_lost;
    assign reason = refclk_lost ? 4'd7 : sequencer_reason;

    rx_watchdog watchdog (
        .refclk, .ref_rst_n, .lane_clk, .watch_rst_n, .refclk_ok, .refclk_lost
    );

    rx_regs registers (
        .refclk, .ref_rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
        .wake_register, .prbs_clear_toggle, .prbs_monitor, .kp_ref, .ki_ref, .kp_data, .ki_data,
        .ref_gear_words, .acquire_words, .acquire_shift, .settle_cycles, .bias_timeout,
        .min_transitions, .min_equal, .retries, .data_cycles,
        .monitor_windows, .imbalance_limit, .frequency_limit, .frequency_window,
        .locked, .failed, .reason, .state, .band,
        .quiet, .lost_cause, .refclk_lost, .relocks, .frequency_error,
        .copy_request, .copy_done, .copy_errors, .copy_all_zero, .copy_all_one
    );

    rx_sequencer sequencer (
        .refclk, .ref_rst_n, .wake, .wake_register, .bias_ready, .lane_count, .refclk_lost,
        .band_start, .band_stop, .band_done, .band_out_of_range,
        .check_request, .check_done, .transitions, .equal_match, .equal_mismatch, .inner_words,
        .vote_sum, .ref_sum, .rail_words, .prbs_window,
        .settle_cycles, .bias_timeout, .data_cycles, .ref_gear_words,
        .min_transitions, .min_equal, .retries,
        .monitor_windows, .imbalance_limit, .frequency_limit, .frequency_window, .prbs_monitor,
        .dac_bypass, .lane_enable, .loop_enable, .data_mode,
        .locked(sequencer_locked), .failed(sequencer_failed), .reason(sequencer_reason), .state,
        .quiet, .lost_cause, .relocks, .frequency_error
    );

    rx_band_search band_search (
        .refclk, .ref_rst_n, .lane_clk, .port_rst_n(rst_n), .start(band_start), .stop(band_stop), .lane_count,
        .band, .busy(band_busy), .done(band_done), .out_of_range(band_out_of_range),
        .last_count(band_count)
    );

    rx_word lanes (
        .lane_clk, .lane_rst_n, .data_lanes, .edge_lanes, .word_clk, .word_rst_n,
        .data_word(word), .edge_word, .word_valid
    );

    // fine code at a rail
    assign rail = (loop_word[13:6] == 8'd0) || (loop_word[13:6] == 8'd255);

    rx_bbpd detector (
        .word_clk, .word_rst_n, .data_word(word), .edge_word, .word_valid, .vote,
        .ref_inner, .ref_error, .rail, .prbs_errors(word_errors),
        .check_req(check_request_sync[1]), .check_done,
        .transitions, .equal_match, .equal_mismatch, .inner_words,
        .vote_sum, .ref_sum, .rail_words, .prbs_window
    );

    rx_ref_pd reference (
        .refclk, .ref_rst_n, .word_clk, .word_rst_n, .enable(loop_enable_sync[1] & ~data_mode_sync[1]),
        .error(ref_error), .inner(ref_inner)
    );

    rx_loop_filter filter (
        .word_clk, .word_rst_n, .lane_clk, .lane_rst_n,
        .enable(loop_enable_sync[1]), .data_mode(data_mode_sync[1]),
        .ref_error, .data_vote(vote), .kp_ref, .ki_ref, .kp_data, .ki_data,
        .ref_gear_words, .acquire_words, .acquire_shift, .loop_word, .fine
    );

    rx_prbs_check prbs (
        .word_clk, .word_rst_n, .data_word(word), .word_valid,
        .clear_toggle(prbs_clear_toggle), .word_errors, .copy_request, .copy_done, .copy_errors,
        .copy_all_zero, .copy_all_one
    );

endmodule
