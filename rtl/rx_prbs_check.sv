// Self-synchronising PRBS7 checker
//
// Every bit is predicted from the received bits seven and six places before it
// (x^7 + x^6 + 1), so the checker needs no seed. All zeros satisfy that rule, so all-zero and
// all-one words are flagged as well. refclk gets a copy of the counter and flags by a toggle
// handshake. A run of ones breaks the rule on every bit after its seventh, so 72 identical
// digits count about 65 errors, and only the lock monitor's test mode reads word_errors.
module rx_prbs_check (
    input  logic        word_clk,
    input  logic        word_rst_n,
    input  logic [63:0] data_word,
    input  logic        word_valid,
    input  logic        clear_toggle,
    output logic [6:0]  word_errors,
    input  logic        copy_request,
    output logic        copy_done,
    output logic [15:0] copy_errors,
    output logic        copy_all_zero,
    output logic        copy_all_one
);

    logic [6:0]  history;
    logic [70:0] stream;
    logic [63:0] wrong;
    logic [6:0]  wrong_count;
    logic [15:0] errors;
    logic        all_zero_seen, all_one_seen;
    logic [1:0]  clear_sync, request_sync;
    logic        clear_seen;
    logic        primed;

    function automatic logic [6:0] ones(input logic [63:0] bits);
        logic [6:0] total;
        total = '0;
        for (int k = 0; k < 64; k++)
            total = total + {6'd0, bits[k]};
        return total;
    endfunction

    assign stream = {data_word, history};

    always_comb begin
        for (int k = 0; k < 64; k++)
            wrong[k] = stream[k + 7] ^ stream[k] ^ stream[k + 1];
    end

    assign wrong_count = ones(wrong);
    assign word_errors = (word_valid && primed) ? wrong_count : 7'd0;

    // counter and flags
    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            history       <= '0;
            primed        <= 1'b0;
            errors        <= '0;
            all_zero_seen <= 1'b0;
            all_one_seen  <= 1'b0;
            clear_sync    <= '0;
            clear_seen    <= 1'b0;
        end else begin
            clear_sync <= {clear_sync[0], clear_toggle};
            clear_seen <= clear_sync[1];
            if (word_valid) begin
                history <= data_word[63:57];
                primed  <= 1'b1;
            end
            if (clear_sync[1] != clear_seen) begin
                errors        <= '0;
                all_zero_seen <= 1'b0;
                all_one_seen  <= 1'b0;
            end else if (word_valid && primed) begin
                if ({9'd0, wrong_count} > 16'hffff - errors)
                    errors <= 16'hffff;
                else
                    errors <= errors + {9'd0, wrong_count};
                if (data_word == '0)
                    all_zero_seen <= 1'b1;
                if (data_word == '1)
                    all_one_seen <= 1'b1;
            end
        end
    end

    // copy for the refclk side
    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            request_sync  <= '0;
            copy_done     <= 1'b0;
            copy_errors   <= '0;
            copy_all_zero <= 1'b0;
            copy_all_one  <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], copy_request};
            if (request_sync[1] != copy_done) begin
                copy_errors   <= errors;
                copy_all_zero <= all_zero_seen;
                copy_all_one  <= all_one_seen;
                copy_done     <= request_sync[1];
            end
        end
    end

endmodule
