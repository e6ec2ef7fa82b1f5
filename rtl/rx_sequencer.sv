// Wake-up and training sequencer
//
// A rising wake runs bias wait, settle, lane_clk check, band search, reference lock, data lock
// and lock check, each with a time-out or retry count that ends in FAILED with its reason.
// dac_bypass shorts the fine DAC's reference filter from reset until the end of settle, so the
// reference has settled before the band search counts. The reference takes up to 2 us to charge
// from power-up, so the first settle after reset lasts until bias_ready has been high for
// REFERENCE_CYCLES, however short settle_cycles is.
// The lock check needs enough transitions, enough equal neighbours whose edge sample matches
// them and almost none that differ, which a dead input (held, 1010, random decisions) never
// meets, so it ends with no signal.
module rx_sequencer #(
    parameter int ALIVE_WINDOW  = 32,
    parameter int ALIVE_COUNT   = 16,
    parameter int RELEASE_WAIT  = 8,
    parameter int PAUSE         = 4,
    parameter int INNER_MIN     = 56,
    parameter int REFERENCE_CYCLES = 320
) (
    input  logic        refclk,
    input  logic        ref_rst_n,
    input  logic        wake,
    input  logic        wake_register,
    input  logic        bias_ready,
    input  logic [7:0]  lane_count,
    output logic        band_start,
    input  logic        band_done,
    input  logic        band_out_of_range,
    output logic        check_request,
    input  logic        check_done,
    input  logic [12:0] transitions,
    input  logic [12:0] equal_match,
    input  logic [12:0] equal_mismatch,
    input  logic [7:0]  inner_words,
    input  logic [15:0] settle_cycles,
    input  logic [15:0] bias_timeout,
    input  logic [15:0] data_cycles,
    input  logic [7:0]  ref_gear_words,
    input  logic [15:0] min_transitions,
    input  logic [15:0] min_equal,
    input  logic [15:0] retries,
    output logic        lane_rst,
    output logic        dac_bypass,
    output logic        lane_enable,
    output logic        loop_enable,
    output logic        data_mode,
    output logic        locked,
    output logic        failed,
    output logic [2:0]  reason,
    output logic [3:0]  state
);

    localparam logic [2:0] NONE = 3'd0, NO_SIGNAL = 3'd1, OSCILLATOR_DEAD = 3'd2,
                           BAND_OUT_OF_RANGE = 3'd3, REFERENCE_TIMEOUT = 3'd4,
                           DATA_TIMEOUT = 3'd5, BIAS_NOT_READY = 3'd6;

    typedef enum logic [3:0] {
        IDLE, BIAS, SETTLE, ALIVE, RELEASE, BAND, REFERENCE, REFERENCE_CHECK,
        DATA, DATA_CHECK, LOCKED, FAILED, PAUSE_REFERENCE, RESTART_LANE
    } state_t;

    state_t      current;
    logic [1:0]  wake_sync, bias_sync;
    logic [1:0]  done_sync;
    logic        wake_seen;
    logic [15:0] timer;
    logic [7:0]  alive_start;
    logic [3:0]  tries, data_tries;
    logic [15:0] reference_cycles;
    logic        signal_missing, edges_random, data_clean;
    logic [8:0]  reference_age;
    logic        reference_settled;

    assign state = current;
    assign reference_cycles = {5'd0, ref_gear_words, 3'd0};

    // lock-check verdicts
    assign signal_missing = ({3'd0, transitions} < min_transitions) || ({3'd0, equal_match} < min_equal);
    assign edges_random   = ({equal_mismatch, 2'b00} > {2'b00, equal_match});
    assign data_clean     = ({equal_mismatch, 4'b0000} <= {4'b0000, equal_match});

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
            wake_seen <= 1'b0;
        end else begin
            wake_sync <= {wake_sync[0], wake};
            bias_sync <= {bias_sync[0], bias_ready};
            done_sync <= {done_sync[0], check_done};
            wake_seen <= wake_sync[1] | wake_register;
        end
    end

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            current       <= IDLE;
            timer         <= '0;
            tries         <= '0;
            data_tries    <= '0;
            alive_start   <= '0;
            band_start    <= 1'b0;
            check_request <= 1'b0;
            lane_rst      <= 1'b1;
            dac_bypass    <= 1'b1;
            lane_enable   <= 1'b0;
            loop_enable   <= 1'b0;
            data_mode     <= 1'b0;
            locked        <= 1'b0;
            failed        <= 1'b0;
            reason        <= NONE;
        end else if ((wake_sync[1] | wake_register) && !wake_seen) begin
            current       <= BIAS;
            timer         <= '0;
            tries         <= '0;
            data_tries    <= '0;
            band_start    <= 1'b0;
            check_request <= 1'b0;
            lane_rst      <= 1'b1;
            dac_bypass    <= 1'b1;
            lane_enable   <= 1'b0;
            loop_enable   <= 1'b0;
            data_mode     <= 1'b0;
            locked        <= 1'b0;
            failed        <= 1'b0;
            reason        <= NONE;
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
                        lane_rst    <= 1'b0;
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
                            current  <= FAILED;
                            failed   <= 1'b1;
                            reason   <= OSCILLATOR_DEAD;
                            lane_rst <= 1'b1;
                        end else begin
                            current  <= RESTART_LANE;
                            tries    <= tries + 4'd1;
                            lane_rst <= 1'b1;
                        end
                    end
                end

                RESTART_LANE: begin
                    if (timer == 16'(PAUSE)) begin
                        current     <= ALIVE;
                        timer       <= '0;
                        lane_rst    <= 1'b0;
                        alive_start <= lane_count;
                    end
                end

                RELEASE: begin
                    if (timer == 16'(RELEASE_WAIT)) begin
                        current    <= BAND;
                        band_start <= 1'b1;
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

                REFERENCE_CHECK: begin
                    if (check_request && done_sync[1]) begin
                        check_request <= 1'b0;
                        timer         <= '0;
                        if ({1'b0, inner_words} >= 9'(INNER_MIN)) begin
                            current   <= DATA;
                            data_mode <= 1'b1;
                        end else if (tries == retries[11:8]) begin
                            current <= FAILED;
                            failed  <= 1'b1;
                            reason  <= REFERENCE_TIMEOUT;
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
                        if (!signal_missing && !edges_random && data_clean) begin
                            current <= LOCKED;
                            locked  <= 1'b1;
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

                default: ;
            endcase
        end
    end

endmodule
