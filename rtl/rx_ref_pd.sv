// Reference phase detector, word_clk against refclk
//
// refclk sampled by word_clk gives the sign within half a cycle, and a Gray count of refclk
// falling edges gives the whole cycles gained or lost since enable. The error is
// 4 * cycles + 1 or - 1, saturated at +-15, positive when the word clock leads (slow down).
// The count steps on falling edges so that its boundaries sit at the half cycles and never at
// the lock point.
module rx_ref_pd (
    input  logic              refclk,
    input  logic              ref_rst_n,
    input  logic              word_clk,
    input  logic              word_rst_n,
    input  logic              enable,
    output logic signed [4:0] error,
    output logic              inner
);

    logic [5:0] fall_count, fall_gray;
    logic       ref_meta, ref_bit;
    logic [5:0] gray_meta, gray_sync;
    logic [5:0] ref_cycles, word_cycles, lead, lead_start;
    logic signed [5:0] cycles;
    logic       running;

    // refclk falling-edge count, Gray coded for the crossing
    always_ff @(negedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            fall_count <= '0;
            fall_gray  <= '0;
        end else begin
            fall_count <= fall_count + 6'd1;
            fall_gray  <= (fall_count + 6'd1) ^ ((fall_count + 6'd1) >> 1);
        end
    end

    // synchronisers into word_clk
    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            ref_meta  <= 1'b0;
            ref_bit   <= 1'b0;
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            ref_meta  <= refclk;
            ref_bit   <= ref_meta;
            gray_meta <= fall_gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [5:0] binary(input logic [5:0] gray);
        logic [5:0] value;
        value[5] = gray[5];
        for (int k = 4; k >= 0; k--)
            value[k] = value[k + 1] ^ gray[k];
        return value;
    endfunction

    assign ref_cycles = binary(gray_sync);

    assign lead   = word_cycles - ref_cycles;
    assign cycles = $signed(lead - lead_start);

    // error
    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            word_cycles <= '0;
            lead_start  <= '0;
            running     <= 1'b0;
            error       <= 5'sd0;
            inner       <= 1'b0;
        end else begin
            word_cycles <= word_cycles + 6'd1;
            if (!enable) begin
                running <= 1'b0;
                error   <= 5'sd0;
                inner   <= 1'b0;
            end else if (!running) begin
                running    <= 1'b1;
                lead_start <= lead;
                error      <= 5'sd0;
                inner      <= 1'b0;
            end else begin
                inner <= (cycles == 6'sd0);
                if (cycles > 6'sd3)
                    error <= 5'sd15;
                else if (cycles < -6'sd3)
                    error <= -5'sd15;
                else
                    error <= 5'(cycles * 4 + (ref_bit ? -6'sd1 : 6'sd1));
            end
        end
    end

endmodule
