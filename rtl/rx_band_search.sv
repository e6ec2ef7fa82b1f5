// Band search at mid fine code
//
// Five binary steps from the top bit keep a band whenever its lane_clk count over the window is
// at or above the target, since the frequency falls as the band code rises. Of the band kept
// and the next slower one the search then takes the one whose count is nearer the target, and
// reports out of range when the slowest band still counts high or the fastest counts low.
// stop ends a search at once, so that a new wake never inherits the band of an old search.
// The lane_clk counter is cleared only by the port reset because it must run while the lane
// domains are held.
module rx_band_search #(
    parameter int WINDOW = 64,
    parameter int TARGET = 128,
    parameter int SETTLE = 4
) (
    input  logic       refclk,
    input  logic       ref_rst_n,
    input  logic       lane_clk,
    input  logic       port_rst_n,
    input  logic       start,
    input  logic       stop,
    output logic [7:0] lane_count,
    output logic [4:0] band,
    output logic       busy,
    output logic       done,
    output logic       out_of_range,
    output logic [7:0] last_count
);

    typedef enum logic [1:0] {IDLE, SEARCH, KEPT, NEXT} step_t;

    logic [7:0] lane_binary, lane_gray;
    logic [7:0] gray_meta, gray_sync;
    logic [7:0] window_start, count;
    logic [7:0] timer;
    logic       measuring;
    logic [2:0] bit_index;
    logic [4:0] kept;
    logic       kept_known;
    logic [7:0] kept_count, next_count;
    step_t      step;

    function automatic logic [8:0] distance(input logic [7:0] value);
        return (value >= 8'(TARGET)) ? {1'b0, value} - 9'(TARGET) : 9'(TARGET) - {1'b0, value};
    endfunction

    // lane_clk edge count
    always_ff @(posedge lane_clk or negedge port_rst_n) begin
        if (!port_rst_n) begin
            lane_binary <= '0;
            lane_gray   <= '0;
        end else begin
            lane_binary <= lane_binary + 8'd1;
            lane_gray   <= (lane_binary + 8'd1) ^ ((lane_binary + 8'd1) >> 1);
        end
    end

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= lane_gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [7:0] binary(input logic [7:0] gray);
        logic [7:0] value;
        value[7] = gray[7];
        for (int k = 6; k >= 0; k--)
            value[k] = value[k + 1] ^ gray[k];
        return value;
    endfunction

    assign lane_count = binary(gray_sync);

    assign count = lane_count - window_start;

    // search
    logic accepted;

    assign accepted = (count >= 8'(TARGET));

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            step         <= IDLE;
            band         <= 5'd16;
            busy         <= 1'b0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
            last_count   <= '0;
            timer        <= '0;
            measuring    <= 1'b0;
            window_start <= '0;
            bit_index    <= '0;
            kept         <= '0;
            kept_known   <= 1'b0;
            kept_count   <= '0;
            next_count   <= '0;
        end else if (stop) begin
            step      <= IDLE;
            busy      <= 1'b0;
            done      <= 1'b0;
            timer     <= '0;
            measuring <= 1'b0;
        end else begin
            done <= 1'b0;
            if (step == IDLE) begin
                if (start) begin
                    step         <= SEARCH;
                    busy         <= 1'b1;
                    out_of_range <= 1'b0;
                    kept         <= '0;
                    kept_known   <= 1'b0;
                    bit_index    <= 3'd4;
                    band         <= 5'd16;
                    timer        <= '0;
                    measuring    <= 1'b0;
                end
            end else if (!measuring) begin
                // let the oscillator settle on its new band before the window opens
                if (timer == 8'(SETTLE - 1)) begin
                    measuring    <= 1'b1;
                    timer        <= '0;
                    window_start <= lane_count;
                end else begin
                    timer <= timer + 8'd1;
                end
            end else if (timer != 8'(WINDOW - 1)) begin
                timer <= timer + 8'd1;
            end else begin
                measuring  <= 1'b0;
                timer      <= '0;
                last_count <= count;
                case (step)
                    SEARCH: begin
                        if (accepted) begin
                            kept       <= band;
                            kept_known <= 1'b1;
                            kept_count <= count;
                        end
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            band <= (accepted ? band : kept) | (5'd1 << (bit_index - 3'd1));
                        end else if (accepted && band == 5'd31) begin
                            // the slowest band is still fast
                            step         <= IDLE;
                            busy         <= 1'b0;
                            done         <= 1'b1;
                            out_of_range <= (count > 8'(TARGET + 1));
                        end else if (accepted) begin
                            step <= NEXT;
                            band <= band + 5'd1;
                        end else if (kept_known) begin
                            // the last trial was the next slower band of the one kept
                            step <= IDLE;
                            busy <= 1'b0;
                            done <= 1'b1;
                            if (distance(kept_count) <= distance(count))
                                band <= kept;
                        end else begin
                            next_count <= count;
                            step <= KEPT;
                            band <= 5'd0;
                        end
                    end
                    KEPT: begin
                        // no band reached the target, so band 0 is measured against band 1
                        step <= IDLE;
                        busy <= 1'b0;
                        done <= 1'b1;
                        if (count < 8'(TARGET - 1))
                            out_of_range <= 1'b1;
                        else if (distance(count) > distance(next_count))
                            band <= 5'd1;
                    end
                    default: begin
                        step <= IDLE;
                        busy <= 1'b0;
                        done <= 1'b1;
                        if (distance(kept_count) <= distance(count))
                            band <= band - 5'd1;
                    end
                endcase
            end
        end
    end

endmodule
