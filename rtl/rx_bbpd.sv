// Alexander phase detector and lock-check window
//
// The 64 data pairs of a word (the previous word's last bit with this word's first, then the
// pairs inside it) vote early or late where the bits differ, by the edge sample between them.
// Edge lane 31 of each lane word holds the edge before that lane word's data lane 0, so
// edge_word[31] belongs to the first pair and edge_word[63] to the pair across the two halves.
// The net vote is +1 when the clock is early (slow down), -1 when late and 0 on a tie. On
// request the window sums transitions, equal neighbours whose edge sample matches or differs,
// the words with the reference detector in its inner zone, the net vote of each detector, the
// words with the fine code at a rail and the PRBS checker's errors.
module rx_bbpd #(
    parameter int WINDOW = 64
) (
    input  logic              word_clk,
    input  logic              word_rst_n,
    input  logic [63:0]       data_word,
    input  logic [63:0]       edge_word,
    input  logic              word_valid,
    output logic signed [1:0] vote,
    input  logic              ref_inner,
    input  logic signed [4:0] ref_error,
    input  logic              rail,
    input  logic [6:0]        prbs_errors,
    input  logic              check_req,
    output logic              check_done,
    output logic [12:0]       transitions,
    output logic [12:0]       equal_match,
    output logic [12:0]       equal_mismatch,
    output logic [7:0]        inner_words,
    output logic signed [7:0] vote_sum,
    output logic signed [7:0] ref_sum,
    output logic [7:0]        rail_words,
    output logic [12:0]       prbs_window
);

    logic        last_data;
    logic [63:0] left, right, between;
    logic [63:0] differ, early, late, match, mismatch;
    logic [6:0]  early_count, late_count, differ_count, match_count, mismatch_count;
    logic [6:0]  window_count;
    logic        counting;
    logic signed [7:0] ref_sign;

    function automatic logic [6:0] ones(input logic [63:0] bits);
        logic [6:0] total;
        total = '0;
        for (int k = 0; k < 64; k++)
            total = total + {6'd0, bits[k]};
        return total;
    endfunction

    // pairs and votes
    assign left    = {data_word[62:0], last_data};
    assign right   = data_word;
    assign between = {edge_word[62:32], edge_word[63], edge_word[30:0], edge_word[31]};

    always_comb begin
        differ   = left ^ right;
        early    = differ & ~(between ^ left);
        late     = differ & ~(between ^ right);
        match    = ~differ & ~(between ^ left);
        mismatch = ~differ & (between ^ left);
    end

    assign early_count    = ones(early);
    assign late_count     = ones(late);
    assign differ_count   = ones(differ);
    assign match_count    = ones(match);
    assign mismatch_count = ones(mismatch);

    // the reference detector's error is odd while it runs and zero while it is off
    assign ref_sign = (ref_error == 5'sd0) ? 8'sd0 : (ref_error[4] ? -8'sd1 : 8'sd1);

    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            last_data <= 1'b0;
            vote      <= 2'sd0;
        end else begin
            last_data <= data_word[63];
            if (!word_valid || early_count == late_count)
                vote <= 2'sd0;
            else if (early_count > late_count)
                vote <= 2'sd1;
            else
                vote <= -2'sd1;
        end
    end

    // lock-check window
    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            counting       <= 1'b0;
            check_done     <= 1'b0;
            window_count   <= '0;
            transitions    <= '0;
            equal_match    <= '0;
            equal_mismatch <= '0;
            inner_words    <= '0;
            vote_sum       <= '0;
            ref_sum        <= '0;
            rail_words     <= '0;
            prbs_window    <= '0;
        end else if (!check_req) begin
            counting   <= 1'b0;
            check_done <= 1'b0;
        end else if (!counting && !check_done) begin
            counting       <= 1'b1;
            window_count   <= '0;
            transitions    <= '0;
            equal_match    <= '0;
            equal_mismatch <= '0;
            inner_words    <= '0;
            vote_sum       <= '0;
            ref_sum        <= '0;
            rail_words     <= '0;
            prbs_window    <= '0;
        end else if (counting) begin
            transitions    <= transitions + {6'd0, differ_count};
            equal_match    <= equal_match + {6'd0, match_count};
            equal_mismatch <= equal_mismatch + {6'd0, mismatch_count};
            inner_words    <= inner_words + {7'd0, ref_inner};
            vote_sum       <= vote_sum + 8'(vote);
            ref_sum        <= ref_sum + ref_sign;
            rail_words     <= rail_words + {7'd0, rail};
            prbs_window    <= prbs_window + {6'd0, prbs_errors};
            window_count   <= window_count + 7'd1;
            if (window_count == 7'(WINDOW - 1)) begin
                counting   <= 1'b0;
                check_done <= 1'b1;
            end
        end
    end

endmodule
