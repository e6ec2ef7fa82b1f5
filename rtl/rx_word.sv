// Lanes to 64-bit data and edge words, and word_clk
//
// Two lane_clk cycles of 32 data and 32 edge bits (bit 0 oldest) make one word, and word_clk
// is lane_clk / 2. The registers that the word domain reads change only on the lane_clk edge
// where word_clk falls, so they are stable across every word_clk rising edge.
module rx_word (
    input  logic        lane_clk,
    input  logic        lane_rst_n,
    input  logic [31:0] data_lanes,
    input  logic [31:0] edge_lanes,
    output logic        word_clk,
    input  logic        word_rst_n,
    output logic [63:0] data_word,
    output logic [63:0] edge_word,
    output logic        word_valid
);

    logic [31:0] stage_data, stage_edge;
    logic [63:0] hold_data, hold_edge;
    logic [1:0]  fill;

    // lane side
    always_ff @(posedge lane_clk or negedge lane_rst_n) begin
        if (!lane_rst_n) begin
            word_clk   <= 1'b0;
            stage_data <= '0;
            stage_edge <= '0;
            hold_data  <= '0;
            hold_edge  <= '0;
        end else begin
            word_clk <= ~word_clk;
            if (!word_clk) begin
                stage_data <= data_lanes;
                stage_edge <= edge_lanes;
            end else begin
                hold_data <= {data_lanes, stage_data};
                hold_edge <= {edge_lanes, stage_edge};
            end
        end
    end

    // word side
    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            data_word  <= '0;
            edge_word  <= '0;
            fill       <= '0;
            word_valid <= 1'b0;
        end else begin
            data_word <= hold_data;
            edge_word <= hold_edge;
            if (fill != 2'd3)
                fill <= fill + 2'd1;
            word_valid <= (fill == 2'd3);
        end
    end

endmodule
