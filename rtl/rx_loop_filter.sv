// Loop filter and fine-code sigma-delta
//
// One proportional-integral filter serves both detectors: the reference detector with gains
// halved every gear, then the Alexander vote with an acquisition gear and the tracking gains.
// The integrator keeps its value at the switch, and it sits at mid code while the loop is off.
// Its word is 8.6 fixed point and drives fine[7:0] through a first-order sigma-delta at
// lane_clk.
module rx_loop_filter (
    input  logic              word_clk,
    input  logic              word_rst_n,
    input  logic              lane_clk,
    input  logic              lane_rst_n,
    input  logic              enable,
    input  logic              data_mode,
    input  logic signed [4:0] ref_error,
    input  logic signed [1:0] data_vote,
    input  logic [15:0]       kp_ref,
    input  logic [15:0]       ki_ref,
    input  logic [15:0]       kp_data,
    input  logic [15:0]       ki_data,
    input  logic [7:0]        ref_gear_words,
    input  logic [7:0]        acquire_words,
    input  logic [1:0]        acquire_shift,
    output logic [13:0]       loop_word,
    output logic [7:0]        fine
);

    localparam logic [21:0] INTEGRAL_MID = 22'd128 << 10;
    localparam logic [21:0] INTEGRAL_MAX = (22'd256 << 10) - 22'd1;
    localparam int          WORD_MAX     = (256 << 6) - 1;

    logic        mode_seen;
    logic [2:0]  gear;
    logic [8:0]  gear_count;
    logic [8:0]  gear_length;
    logic [15:0] kp, ki;
    logic signed [5:0]  error;
    logic signed [22:0] integral, integral_next;
    logic signed [22:0] proportional;
    logic signed [23:0] word_sum;
    logic [6:0]  sigma_sum;

    // gear and gains
    always_comb begin
        if (data_mode) begin
            gear_length = {1'b0, acquire_words};
            kp = (gear == 3'd0) ? kp_data << acquire_shift : kp_data;
            ki = (gear == 3'd0) ? ki_data << acquire_shift : ki_data;
            error = 6'(data_vote);
        end else begin
            gear_length = (gear == 3'd0) ? {ref_gear_words, 1'b0} : {1'b0, ref_gear_words};
            kp = kp_ref >> gear;
            ki = ki_ref >> gear;
            error = 6'(ref_error);
        end
    end

    // filter
    logic signed [19:0] integral_word;

    assign integral_word = 20'(integral >>> 4);
    assign integral_next = integral - $signed({7'd0, ki}) * error;
    assign proportional  = $signed({7'd0, kp}) * error;
    assign word_sum      = integral_word - proportional;

    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            integral   <= $signed({1'b0, INTEGRAL_MID});
            loop_word  <= 14'd128 << 6;
            gear       <= '0;
            gear_count <= '0;
            mode_seen  <= 1'b0;
        end else if (!enable) begin
            integral   <= $signed({1'b0, INTEGRAL_MID});
            loop_word  <= 14'd128 << 6;
            gear       <= '0;
            gear_count <= '0;
            mode_seen  <= 1'b0;
        end else begin
            mode_seen <= data_mode;
            if (mode_seen != data_mode) begin
                gear       <= '0;
                gear_count <= '0;
            end else if (gear != 3'd7) begin
                if (gear_count + 9'd1 >= gear_length) begin
                    gear       <= gear + 3'd1;
                    gear_count <= '0;
                end else begin
                    gear_count <= gear_count + 9'd1;
                end
            end

            if (integral_next < 0)
                integral <= '0;
            else if (integral_next > $signed({1'b0, INTEGRAL_MAX}))
                integral <= $signed({1'b0, INTEGRAL_MAX});
            else
                integral <= integral_next;

            if (word_sum < 0)
                loop_word <= '0;
            else if (word_sum > WORD_MAX)
                loop_word <= 14'(WORD_MAX);
            else
                loop_word <= word_sum[13:0];
        end
    end

    // first-order sigma-delta at lane_clk
    logic [5:0] sigma;

    assign sigma_sum = {1'b0, sigma} + {1'b0, loop_word[5:0]};

    always_ff @(posedge lane_clk or negedge lane_rst_n) begin
        if (!lane_rst_n) begin
            sigma <= '0;
            fine  <= 8'd128;
        end else begin
            sigma <= sigma_sum[5:0];
            if (loop_word[13:6] == 8'd255)
                fine <= 8'd255;
            else
                fine <= loop_word[13:6] + {7'd0, sigma_sum[6]};
        end
    end

endmodule
