`timescale 1ns/1ps

// back-to-back windows of 16, 64 or 256 logic cycles, restarted after a code change
module fb_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        restart,
    input  logic [1:0]  length,      // 0: 16, 1: 64, 2: 256
    input  logic [11:0] fb_count,
    output logic        done,
    output logic [11:0] count,
    output logic        active       // 3 to 5 fb edges a logic cycle
);
    localparam int SETTLE = 4;

    logic [8:0]  cycle;
    logic [8:0]  last;
    logic [11:0] start;
    logic [2:0]  settle;
    logic [11:0] measured;
    logic [13:0] low, high;

    always_comb
        case (length)
            2'd0: last = 9'd15;
            2'd1: last = 9'd63;
            default: last = 9'd255;
        endcase

    assign measured = fb_count - start;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle <= '0;
            start <= '0;
            settle <= 3'(SETTLE);
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (!run || restart) begin
                settle <= 3'(SETTLE);
                cycle <= '0;
            end else if (settle != 0) begin
                settle <= settle - 3'd1;
                start <= fb_count;
            end else if (cycle == last) begin
                cycle <= '0;
                start <= fb_count;
                count <= measured;
                done <= 1'b1;
            end else
                cycle <= cycle + 9'd1;
        end

    // activity limits of the window just ended
    always_comb begin
        low = 14'(3 * (32'(last) + 1));
        high = 14'(5 * (32'(last) + 1));
    end

    assign active = (14'(count) >= low) && (14'(count) <= high);
endmodule
