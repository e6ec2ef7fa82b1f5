// Wake-up, training and lock monitor
//
// A rising wake runs bias wait, settle, lane_clk check, band search, reference lock, data lock
// and lock check, each with a time-out or retry count that ends in FAILED with its reason, and
// a falling wake returns every state to IDLE with the loops off. In LOCKED the monitor judges
// back-to-back windows of the lock check on signs that hold for any traffic, and a refclk
// window of lane_clk counts judges the frequency. A lost lock starts a new training from the
// band search, or ends in FAILED once the relocks are used up.
module rx_sequencer #(
    parameter int ALIVE_WINDOW  = 32,
    parameter int ALIVE_COUNT   = 16,
    parameter int RELEASE_WAIT  = 8,
    parameter int PAUSE         = 4,
    parameter int INNER_MIN     = 56,
    parameter int REFERENCE_CYCLES = 320,
    parameter int RAIL_WORDS    = 48,
    parameter int CLEAN_SHIFT   = 8,
    parameter int COUNT_SLACK   = 2
) (
    input  logic        refclk,
    input  logic        ref_rst_n,
    input  logic        wake,
    input  logic        wake_register,
    input  logic        bias_ready,
    input  logic [7:0]  lane_count,
    input  logic        refclk_lost,
    output logic        band_start,
    output logic        band_stop,
    input  logic        band_done,
    input  logic        band_out_of_range,
    output logic        check_request,
    input  logic        check_done,
    input  logic [12:0] transitions,
    input  logic [12:0] equal_match,
    input  logic [12:0] equal_mismatch,
    input  logic [7:0]  inner_words,
    input  logic signed [7:0] vote_sum,
    input  logic signed [7:0] ref_sum,
    input  logic [7:0]  rail_words,
    input  logic [12:0] prbs_window,
    input  logic [15:0] settle_cycles,
    input  logic [15:0] bias_timeout,
    input  logic [15:0] data_cycles,
    input  logic [7:0]  ref_gear_words,
    input  logic [15:0] min_transitions,
    input  logic [15:0] min_equal,
    input  logic [15:0] retries,
    input  logic [15:0] monitor_windows,
    input  logic [7:0]  imbalance_limit,
    input  logic [3:0]  frequency_limit,
    input  logic [15:0] frequency_window,
    input  logic        prbs_monitor,
    output logic        dac_bypass,
    output logic        lane_enable,
    output logic        loop_enable,
    output logic        data_mode,
    output logic        locked,
    output logic        failed,
    output logic [3:0]  reason,
    output logic [3:0]  state,
    output logic        quiet,
    output logic [4:0]  lost_cause,
    output logic [3:0]  relocks,
    output logic [15:0] frequency_error
);

    localparam logic [3:0] NONE = 4'd0, NO_SIGNAL = 4'd1, OSCILLATOR_DEAD = 4'd2,
                           BAND_OUT_OF_RANGE = 4'd3, REFERENCE_TIMEOUT = 4'd4,
                           DATA_TIMEOUT = 4'd5, BIAS_NOT_READY = 4'd6, REFCLK_LOST = 4'd7,
                           LOST_LOCK = 4'd8;

    typedef enum logic [3:0] {
        IDLE, BIAS, SETTLE, ALIVE, RELEASE, BAND, REFERENCE, REFERENCE_CHECK,
        DATA, DATA_CHECK, LOCKED, FAILED, PAUSE_REFERENCE, RESTART_LANE
    } state_t;

    state_t      current;
    logic [1:0]  wake_sync, bias_sync, done_sync, lost_sync;
    logic        check_returned;
    logic        wake_level, wake_seen;
    logic [15:0] timer;
    logic [7:0]  alive_start;
    logic [3:0]  tries, data_tries;
    logic [15:0] reference_cycles;
    logic [8:0]  reference_age;
    logic        reference_settled;

    assign state = current;
    assign reference_cycles = {5'd0, ref_gear_words, 3'd0};
    assign wake_level = wake_sync[1] | wake_register;
    assign band_stop = (current != BAND);
    assign check_returned = done_sync[1];

    // lane_clk counts over each check window, two a refclk cycle when the ring runs at 5 GHz
    logic [7:0]  lane_last;
    logic [7:0]  window_cycles;
    logic [8:0]  window_lanes;
    logic signed [10:0] window_difference;
    logic        count_wrong;

    assign window_difference = $signed({2'b00, window_lanes}) - $signed({2'b00, window_cycles, 1'b0});
    assign count_wrong = (window_difference > $signed(11'(COUNT_SLACK)))
                         || (window_difference < -$signed(11'(COUNT_SLACK)));

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window_cycles <= '0;
            window_lanes  <= '0;
        end else if (!check_request) begin
            window_cycles <= '0;
            window_lanes  <= '0;
        end else if (!check_returned && window_cycles != 8'hff) begin
            window_cycles <= window_cycles + 8'd1;
            window_lanes  <= window_lanes + {1'b0, 8'(lane_count - lane_last)};
        end
    end

    // window verdicts
    logic        signal_missing, edges_random, slipping, pinned, imbalanced, reference_imbalanced;
    logic        window_quiet, prbs_failing;
    logic [7:0]  vote_size, ref_size;

    assign vote_size = vote_sum[7] ? 8'(-vote_sum) : 8'(vote_sum);
    assign ref_size  = ref_sum[7] ? 8'(-ref_sum) : 8'(ref_sum);

    assign signal_missing = ({3'd0, transitions} < min_transitions) || ({3'd0, equal_match} < min_equal);
    assign edges_random   = ({equal_mismatch, 2'b00} > {2'b00, equal_match});
    assign slipping       = (({8'd0, equal_mismatch} << CLEAN_SHIFT) > {8'd0, equal_match}) || count_wrong;
    assign pinned         = (rail_words >= 8'(RAIL_WORDS));
    assign imbalanced     = (vote_size >= imbalance_limit);
    assign reference_imbalanced = (ref_size >= imbalance_limit);
    assign window_quiet   = ({3'd0, transitions} < min_transitions);
    assign prbs_failing   = prbs_monitor && (prbs_window != '0);

    // time the DAC reference has had since power-up, counted while bias_ready is high
    assign reference_settled = (reference_age >= 9'(REFERENCE_CYCLES));

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            reference_age <= '0;
        else if (bias_sync[1] && !reference_settled)
            reference_age <= reference_age + 9'd1;
    end

    // synchronisers
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            wake_sync <= '0;
            bias_sync <= '0;
            done_sync <= '0;
            lost_sync <= '0;
            wake_seen <= 1'b0;
        end else begin
            wake_sync <= {wake_sync[0], wake};
            bias_sync <= {bias_sync[0], bias_ready};
            done_sync <= {done_sync[0], check_done};
            lost_sync <= {lost_sync[0], refclk_lost};
            wake_seen <= wake_level;
        end
    end

    // refclk window of lane_clk counts in LOCKED, two counts a cycle at lock
    logic [15:0] frequency_timer;
    logic [17:0] frequency_count, frequency_total;
    logic signed [18:0] frequency_difference;
    logic [18:0] frequency_size;
    logic        frequency_end, frequency_wrong;

    assign frequency_total = frequency_count + {10'd0, 8'(lane_count - lane_last)};
    assign frequency_difference = $signed({1'b0, frequency_total}) - $signed({2'b00, frequency_window, 1'b0});
    assign frequency_size  = frequency_difference[18] ? 19'(-frequency_difference) : 19'(frequency_difference);
    assign frequency_end   = (current == LOCKED) && (frequency_timer == frequency_window - 16'd1);
    assign frequency_wrong = frequency_end && (frequency_size >= {15'd0, frequency_limit});

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            lane_last       <= '0;
            frequency_timer <= '0;
            frequency_count <= '0;
            frequency_error <= '0;
        end else begin
            lane_last <= lane_count;
            if (current != LOCKED || frequency_end) begin
                frequency_timer <= '0;
                frequency_count <= '0;
            end else begin
                frequency_timer <= frequency_timer + 16'd1;
                frequency_count <= frequency_total;
            end
            if (frequency_end) begin
                if (frequency_difference > 19'sd32767)
                    frequency_error <= 16'h7fff;
                else if (frequency_difference < -19'sd32768)
                    frequency_error <= 16'h8000;
                else
                    frequency_error <= 16'(frequency_difference);
            end
        end
    end

    // runs of failing monitor windows
    logic [3:0] rail_run, imbalance_run, slip_run;
    logic [3:0] rail_windows, imbalance_windows, slip_windows, relock_limit;
    logic       window_judged;
    logic [4:0] window_lost;
    logic       lock_lost;

    assign {relock_limit, slip_windows, imbalance_windows, rail_windows} = monitor_windows;
    assign window_judged = (current == LOCKED) && check_request && check_returned && !window_quiet;

    assign window_lost[0] = window_judged && pinned && (rail_run + 4'd1 >= rail_windows);
    assign window_lost[1] = window_judged && imbalanced && (imbalance_run + 4'd1 >= imbalance_windows);
    assign window_lost[2] = window_judged && slipping && (slip_run + 4'd1 >= slip_windows);
    assign window_lost[3] = frequency_wrong;
    assign window_lost[4] = window_judged && prbs_failing;
    assign lock_lost = (window_lost != '0);

    // sequence
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            current       <= IDLE;
            timer         <= '0;
            tries         <= '0;
            data_tries    <= '0;
            alive_start   <= '0;
            band_start    <= 1'b0;
            check_request <= 1'b0;
            dac_bypass    <= 1'b1;
            lane_enable   <= 1'b0;
            loop_enable   <= 1'b0;
            data_mode     <= 1'b0;
            locked        <= 1'b0;
            failed        <= 1'b0;
            reason        <= NONE;
            quiet         <= 1'b0;
            lost_cause    <= '0;
            relocks       <= '0;
            rail_run      <= '0;
            imbalance_run <= '0;
            slip_run      <= '0;
        end else if (wake_level != wake_seen) begin
            // either edge of wake stops everything; a rising one starts a new training
            if (wake_level)
                current <= BIAS;
            else
                current <= IDLE;
            timer         <= '0;
            tries         <= '0;
            data_tries    <= '0;
            band_start    <= 1'b0;
            check_request <= 1'b0;
            dac_bypass    <= 1'b1;
            lane_enable   <= 1'b0;
            loop_enable   <= 1'b0;
            data_mode     <= 1'b0;
            locked        <= 1'b0;
            failed        <= 1'b0;
            reason        <= NONE;
            quiet         <= 1'b0;
            lost_cause    <= '0;
            relocks       <= '0;
            rail_run      <= '0;
            imbalance_run <= '0;
            slip_run      <= '0;
        end else if (lost_sync[1] && current != IDLE && current != FAILED) begin
            current       <= FAILED;
            failed        <= 1'b1;
            locked        <= 1'b0;
            reason        <= REFCLK_LOST;
            check_request <= 1'b0;
            loop_enable   <= 1'b0;
            data_mode     <= 1'b0;
        end else begin
            timer      <= timer + 16'd1;
            band_start <= 1'b0;
            case (current)
                BIAS: begin
                    if (bias_sync[1]) begin
                        current <= SETTLE;
                        timer   <= '0;
                    end else if (timer >= bias_timeout) begin
                        current <= FAILED;
                        failed  <= 1'b1;
                        reason  <= BIAS_NOT_READY;
                    end
                end

                SETTLE: begin
                    if (timer >= settle_cycles && reference_settled) begin
                        current     <= ALIVE;
                        timer       <= '0;
                        dac_bypass  <= 1'b0;
                        alive_start <= lane_count;
                    end
                end

                ALIVE: begin
                    if (timer == 16'(ALIVE_WINDOW)) begin
                        timer <= '0;
                        if (lane_count - alive_start >= 8'(ALIVE_COUNT)) begin
                            current     <= RELEASE;
                            lane_enable <= 1'b1;
                            tries       <= '0;
                        end else if (tries == retries[3:0]) begin
                            current <= FAILED;
                            failed  <= 1'b1;
                            reason  <= OSCILLATOR_DEAD;
                        end else begin
                            current <= RESTART_LANE;
                            tries   <= tries + 4'd1;
                        end
                    end
                end

                RESTART_LANE: begin
                    if (timer == 16'(PAUSE)) begin
                        current     <= ALIVE;
                        timer       <= '0;
                        alive_start <= lane_count;
                    end
                end

                RELEASE: begin
                    if (timer == 16'(RELEASE_WAIT)) begin
                        current    <= BAND;
                        band_start <= 1'b1;
                        tries      <= '0;
                    end
                end

                BAND: begin
                    if (band_done) begin
                        timer <= '0;
                        if (!band_out_of_range) begin
                            current     <= REFERENCE;
                            loop_enable <= 1'b1;
                            tries       <= '0;
                        end else if (tries == retries[7:4]) begin
                            current <= FAILED;
                            failed  <= 1'b1;
                            reason  <= BAND_OUT_OF_RANGE;
                        end else begin
                            tries      <= tries + 4'd1;
                            band_start <= 1'b1;
                        end
                    end
                end

                REFERENCE: begin
                    if (!done_sync[1] && timer >= reference_cycles) begin
                        current       <= REFERENCE_CHECK;
                        check_request <= 1'b1;
                    end
                end

                // phase held to refclk: inner zone, both signs, the fine code off its rails and
                // the window's lane_clk count at twice its refclk cycles
                REFERENCE_CHECK: begin
                    if (check_request && done_sync[1]) begin
                        check_request <= 1'b0;
                        timer         <= '0;
                        if ({1'b0, inner_words} >= 9'(INNER_MIN) && !pinned && !reference_imbalanced
                            && !count_wrong) begin
                            current   <= DATA;
                            data_mode <= 1'b1;
                        end else if (tries == retries[11:8]) begin
                            current     <= FAILED;
                            failed      <= 1'b1;
                            reason      <= REFERENCE_TIMEOUT;
                            loop_enable <= 1'b0;
                        end else begin
                            current     <= PAUSE_REFERENCE;
                            tries       <= tries + 4'd1;
                            loop_enable <= 1'b0;
                        end
                    end
                end

                PAUSE_REFERENCE: begin
                    if (!done_sync[1] && timer >= 16'(PAUSE)) begin
                        current     <= REFERENCE;
                        timer       <= '0;
                        loop_enable <= 1'b1;
                        data_mode   <= 1'b0;
                    end
                end

                DATA: begin
                    if (!done_sync[1] && timer >= data_cycles) begin
                        current       <= DATA_CHECK;
                        check_request <= 1'b1;
                    end
                end

                DATA_CHECK: begin
                    if (check_request && done_sync[1]) begin
                        check_request <= 1'b0;
                        timer         <= '0;
                        if (!signal_missing && !edges_random && !slipping && !pinned && !imbalanced) begin
                            current       <= LOCKED;
                            locked        <= 1'b1;
                            quiet         <= 1'b0;
                            rail_run      <= '0;
                            imbalance_run <= '0;
                            slip_run      <= '0;
                        end else if (data_tries == retries[15:12]) begin
                            current     <= FAILED;
                            failed      <= 1'b1;
                            reason      <= (signal_missing || edges_random) ? NO_SIGNAL : DATA_TIMEOUT;
                            loop_enable <= 1'b0;
                            data_mode   <= 1'b0;
                        end else begin
                            // a failed data lock starts again from the reference
                            current     <= PAUSE_REFERENCE;
                            data_tries  <= data_tries + 4'd1;
                            tries       <= '0;
                            loop_enable <= 1'b0;
                        end
                    end
                end

                // A window with too few transitions says nothing about the loop, so it holds
                // the runs as they are and only sets quiet.
                LOCKED: begin
                    if (!check_request && !done_sync[1]) begin
                        check_request <= 1'b1;
                    end else if (check_request && done_sync[1]) begin
                        check_request <= 1'b0;
                        quiet         <= window_quiet;
                        if (!window_quiet) begin
                            rail_run      <= pinned ? rail_run + 4'd1 : '0;
                            imbalance_run <= imbalanced ? imbalance_run + 4'd1 : '0;
                            slip_run      <= slipping ? slip_run + 4'd1 : '0;
                        end
                    end
                    if (frequency_end && !lock_lost)
                        relocks <= '0;
                    if (lock_lost) begin
                        locked        <= 1'b0;
                        lost_cause    <= window_lost;
                        check_request <= 1'b0;
                        loop_enable   <= 1'b0;
                        data_mode     <= 1'b0;
                        timer         <= '0;
                        tries         <= '0;
                        data_tries    <= '0;
                        if (relocks == relock_limit) begin
                            current <= FAILED;
                            failed  <= 1'b1;
                            reason  <= LOST_LOCK;
                        end else begin
                            current <= RELEASE;
                            relocks <= relocks + 4'd1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
