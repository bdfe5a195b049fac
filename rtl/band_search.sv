`timescale 1ns/1ps

// Binary search of the band code in windows of 64 logic cycles, then the two bracketing codes
// compared in windows of 256. Code 31 is the lowest frequency, so a code is kept while fb runs
// at least as fast as the reference.
module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        window_done,
    input  logic [11:0] window_count,
    input  logic        window_active,
    output logic        window_restart,
    output logic [1:0]  window_length,
    output logic [4:0]  band,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        dead
);
    localparam logic [2:0] IDLE = 3'd0, BINARY = 3'd1, LOWER = 3'd2, UPPER = 3'd3;

    // reference counts of the two window lengths
    localparam logic [11:0] SHORT = 12'd256, LONG = 12'd1024;

    // An end code fails only when the reference lies beyond it by more than the count noise of a
    // 256-cycle window (one count each end), against about 4.6 counts a band step.
    localparam int SLACK = 3;

    logic [2:0]  step;
    logic [4:0]  code;
    logic [2:0]  bit_index;
    logic [4:0]  kept;
    logic signed [13:0] error_lower, error_now;

    assign busy = step != IDLE;
    assign window_length = (step == BINARY) ? 2'd1 : 2'd2;
    assign kept = (window_count >= SHORT) ? band : code;
    assign error_now = $signed({2'b00, window_count}) - $signed({2'b00, LONG});

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step <= IDLE;
            code <= '0;
            bit_index <= '0;
            band <= 5'd16;
            error_lower <= '0;
            window_restart <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            dead <= 1'b0;
        end else begin
            window_restart <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            dead <= 1'b0;
            if (abort && step != IDLE) step <= IDLE;
            else case (step)
                IDLE:
                    if (start) begin
                        code <= '0;
                        bit_index <= 3'd4;
                        band <= 5'd16;
                        window_restart <= 1'b1;
                        step <= BINARY;
                    end

                BINARY:
                    if (window_done) begin
                        if (!window_active) begin
                            dead <= 1'b1;
                            step <= IDLE;
                        end else begin
                            code <= kept;
                            window_restart <= 1'b1;
                            if (bit_index == 0) begin
                                band <= kept;
                                step <= LOWER;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                band <= kept | (5'd1 << (bit_index - 3'd1));
                            end
                        end
                    end

                // the kept code, which runs at or above the target
                LOWER:
                    if (window_done) begin
                        if (!window_active) begin
                            dead <= 1'b1;
                            step <= IDLE;
                        end else begin
                            error_lower <= error_now;
                            if ((code == 5'd0 && error_now < -SLACK) ||
                                (code == 5'd31 && error_now > SLACK)) begin
                                band <= code;
                                fail <= 1'b1;
                                step <= IDLE;
                            end else if (code == 5'd31) begin
                                done <= 1'b1;
                                step <= IDLE;
                            end else begin
                                band <= code + 5'd1;
                                window_restart <= 1'b1;
                                step <= UPPER;
                            end
                        end
                    end

                // the next code down in frequency; the nearer of the two is kept
                UPPER:
                    if (window_done) begin
                        if (!window_active) begin
                            dead <= 1'b1;
                            step <= IDLE;
                        end else begin
                            if ((error_now < 0 ? -error_now : error_now) >=
                                (error_lower < 0 ? -error_lower : error_lower))
                                band <= code;
                            done <= 1'b1;
                            step <= IDLE;
                        end
                    end

                default: step <= IDLE;
            endcase
        end
endmodule
