`timescale 1ns/1ps

// Lock after two windows that match the reference count exactly. Once locked, a window off by
// two counts or a summed error of three over the last four windows is a loss.
module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        window_done,
    input  logic [11:0] window_count,
    input  logic [11:0] expected,
    output logic        locked,
    output logic        loss
);
    logic signed [12:0] error_now;
    logic signed [3:0]  history [3];
    logic signed [3:0]  error_clipped;
    logic signed [5:0]  summed;
    logic               matched;

    assign error_now = $signed({1'b0, window_count}) - $signed({1'b0, expected});
    assign error_clipped = (error_now > 13'sd7) ? 4'sd7 : (error_now < -13'sd7) ? -4'sd7 : 4'(error_now);
    assign summed = 6'(error_clipped) + 6'(history[0]) + 6'(history[1]) + 6'(history[2]);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            locked <= 1'b0;
            loss <= 1'b0;
            matched <= 1'b0;
            history[0] <= '0;
            history[1] <= '0;
            history[2] <= '0;
        end else begin
            loss <= 1'b0;
            if (restart) begin
                locked <= 1'b0;
                matched <= 1'b0;
                history[0] <= '0;
                history[1] <= '0;
                history[2] <= '0;
            end else if (window_done) begin
                history[0] <= error_clipped;
                history[1] <= history[0];
                history[2] <= history[1];
                if (!locked) begin
                    matched <= error_now == 0;
                    if (matched && error_now == 0) begin
                        locked <= 1'b1;
                        history[0] <= '0;
                        history[1] <= '0;
                        history[2] <= '0;
                    end
                end else if (error_now >= 2 || error_now <= -2 || summed >= 3 || summed <= -3) begin
                    locked <= 1'b0;
                    loss <= 1'b1;
                end
            end
        end
endmodule
