// Beam element control

`timescale 1ns / 1ps

module beam_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] phase,
    input  logic [2:0] trim_in,
    input  logic       trim_load,
    input  logic       trim_start,
    input  logic       trim_cmp,
    input  logic       trim_valid,
    output logic       trim_done,
    output logic [4:0] alpha,
    output logic [4:0] alpha_n,
    output logic [3:0] quad,
    output logic [2:0] trim,
    output logic [2:0] trim_n
);

`include "beam_codemap.svh"

    typedef enum logic [1:0] {IDLE, WAIT_VALID, WAIT_LOW} state_t;

    state_t     state;
    logic [1:0] bit_index;
    logic [2:0] shadow;
    logic [4:0] phase_q;

    // synchronise the tester handshake
    // trim_cmp must be stable one clock before trim_valid rises, so both go through
    // equal two-stage synchronisers and cmp is read on the edge that valid is seen.
    logic [1:0] start_sync, valid_sync, cmp_sync;
    logic       start_seen, valid_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '0;
            valid_sync <= '0;
            cmp_sync   <= '0;
            start_seen <= 1'b0;
            valid_seen <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], trim_start};
            valid_sync <= {valid_sync[0], trim_valid};
            cmp_sync   <= {cmp_sync[0], trim_cmp};
            start_seen <= start_sync[1];
            valid_seen <= valid_sync[1];
        end
    end

    wire start_rise = start_sync[1] & ~start_seen;
    wire valid_rise = valid_sync[1] & ~valid_seen;
    wire valid_low  = ~valid_sync[1] & ~valid_seen;

    // successive approximation from the MSB
    // trim_cmp is 1 while the input conductance lies below its threshold, which
    // asks for more sampled charge, so the bit under test is kept.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            bit_index <= 2'd2;
            shadow    <= 3'd4;
            trim_done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise) begin
                        shadow    <= 3'b100;
                        bit_index <= 2'd2;
                        trim_done <= 1'b0;
                        state     <= WAIT_VALID;
                    end else if (trim_load) begin
                        shadow <= trim_in;
                    end
                end
                WAIT_VALID: begin
                    if (valid_rise) begin
                        if (!cmp_sync[1])
                            shadow[bit_index] <= 1'b0;
                        state <= WAIT_LOW;
                    end
                end
                WAIT_LOW: begin
                    if (valid_low) begin
                        if (bit_index == 2'd0) begin
                            trim_done <= 1'b1;
                            state     <= IDLE;
                        end else begin
                            shadow[bit_index - 2'd1] <= 1'b1;
                            bit_index <= bit_index - 2'd1;
                            state     <= WAIT_VALID;
                        end
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // register the static switch lines
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_q <= '0;
            alpha   <= '0;
            alpha_n <= '1;
            quad    <= 4'b0001;
            trim    <= 3'd4;
            trim_n  <= 3'd3;
        end else begin
            phase_q <= phase;
            alpha   <= bank_code(phase_q[2:0]);
            alpha_n <= ~bank_code(phase_q[2:0]);
            quad    <= 4'b0001 << phase_q[4:3];
            trim    <= shadow;
            trim_n  <= ~shadow;
        end
    end

endmodule
