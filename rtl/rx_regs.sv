// Control and status registers
//
// Twenty-one 16-bit registers on a refclk port. The gain, time and limit registers reach the
// other domains without synchronisers, so they must only be written before wake or after
// FAILED. The PRBS counter and flags are copied from the word domain by a toggle handshake
// that runs all the time. Reads are combinational from flops, so the status still reads with
// refclk stopped.
module rx_regs (
    input  logic        refclk,
    input  logic        ref_rst_n,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        wake_register,
    output logic        prbs_clear_toggle,
    output logic        prbs_monitor,
    output logic [15:0] kp_ref,
    output logic [15:0] ki_ref,
    output logic [15:0] kp_data,
    output logic [15:0] ki_data,
    output logic [7:0]  ref_gear_words,
    output logic [7:0]  acquire_words,
    output logic [1:0]  acquire_shift,
    output logic [15:0] settle_cycles,
    output logic [15:0] bias_timeout,
    output logic [15:0] min_transitions,
    output logic [15:0] min_equal,
    output logic [15:0] retries,
    output logic [15:0] data_cycles,
    output logic [15:0] monitor_windows,
    output logic [7:0]  imbalance_limit,
    output logic [3:0]  frequency_limit,
    output logic [15:0] frequency_window,

    input  logic        locked,
    input  logic        failed,
    input  logic [3:0]  reason,
    input  logic [3:0]  state,
    input  logic [4:0]  band,
    input  logic        quiet,
    input  logic [4:0]  lost_cause,
    input  logic        refclk_lost,
    input  logic [3:0]  relocks,
    input  logic [15:0] frequency_error,
    output logic        copy_request,
    input  logic        copy_done,
    input  logic [15:0] copy_errors,
    input  logic        copy_all_zero,
    input  logic        copy_all_one
);

    logic [1:0]  done_sync;
    logic [15:0] prbs_errors;
    logic        prbs_all_zero, prbs_all_one;

    // writes
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            wake_register     <= 1'b0;
            prbs_clear_toggle <= 1'b0;
            prbs_monitor      <= 1'b0;
            kp_ref            <= 16'd4096;
            ki_ref            <= 16'd4096;
            kp_data           <= 16'd9;
            ki_data           <= 16'd4;
            ref_gear_words    <= 8'd32;
            acquire_words     <= 8'd96;
            acquire_shift     <= 2'd2;
            settle_cycles     <= 16'd80;
            bias_timeout      <= 16'd320;
            min_transitions   <= 16'd512;
            min_equal         <= 16'd256;
            retries           <= 16'h2222;
            data_cycles       <= 16'd192;
            monitor_windows   <= 16'h1244;
            imbalance_limit   <= 8'd48;
            frequency_limit   <= 4'd3;
            frequency_window  <= 16'd5120;
        end else if (reg_write) begin
            case (reg_addr)
                5'd0: begin
                    wake_register <= reg_wdata[0];
                    prbs_monitor  <= reg_wdata[2];
                    if (reg_wdata[1])
                        prbs_clear_toggle <= ~prbs_clear_toggle;
                end
                5'd4:  kp_ref <= reg_wdata;
                5'd5:  ki_ref <= reg_wdata;
                5'd6:  kp_data <= reg_wdata;
                5'd7:  ki_data <= reg_wdata;
                5'd8:  {acquire_words, ref_gear_words} <= reg_wdata;
                5'd9:  acquire_shift <= reg_wdata[1:0];
                5'd10: settle_cycles <= reg_wdata;
                5'd11: bias_timeout <= reg_wdata;
                5'd12: min_transitions <= reg_wdata;
                5'd13: min_equal <= reg_wdata;
                5'd14: retries <= reg_wdata;
                5'd15: data_cycles <= reg_wdata;
                5'd16: monitor_windows <= reg_wdata;
                5'd17: {frequency_limit, imbalance_limit} <= {reg_wdata[11:8], reg_wdata[7:0]};
                5'd18: frequency_window <= reg_wdata;
                default: ;
            endcase
        end
    end

    // PRBS copy handshake
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            done_sync     <= '0;
            copy_request  <= 1'b0;
            prbs_errors   <= '0;
            prbs_all_zero <= 1'b0;
            prbs_all_one  <= 1'b0;
        end else begin
            done_sync <= {done_sync[0], copy_done};
            if (done_sync[1] == copy_request) begin
                prbs_errors   <= copy_errors;
                prbs_all_zero <= copy_all_zero;
                prbs_all_one  <= copy_all_one;
                copy_request  <= ~copy_request;
            end
        end
    end

    // reads
    always_comb begin
        case (reg_addr)
            5'd0:  reg_rdata = {13'd0, prbs_monitor, 1'b0, wake_register};
            5'd1:  reg_rdata = {quiet, band, state, reason, failed, locked};
            5'd2:  reg_rdata = prbs_errors;
            5'd3:  reg_rdata = {14'd0, prbs_all_one, prbs_all_zero};
            5'd4:  reg_rdata = kp_ref;
            5'd5:  reg_rdata = ki_ref;
            5'd6:  reg_rdata = kp_data;
            5'd7:  reg_rdata = ki_data;
            5'd8:  reg_rdata = {acquire_words, ref_gear_words};
            5'd9:  reg_rdata = {14'd0, acquire_shift};
            5'd10: reg_rdata = settle_cycles;
            5'd11: reg_rdata = bias_timeout;
            5'd12: reg_rdata = min_transitions;
            5'd13: reg_rdata = min_equal;
            5'd14: reg_rdata = retries;
            5'd15: reg_rdata = data_cycles;
            5'd16: reg_rdata = monitor_windows;
            5'd17: reg_rdata = {4'd0, frequency_limit, imbalance_limit};
            5'd18: reg_rdata = frequency_window;
            5'd19: reg_rdata = {4'd0, relocks, 2'd0, refclk_lost, lost_cause};
            5'd20: reg_rdata = frequency_error;
            default: reg_rdata = '0;
        endcase
    end

endmodule
