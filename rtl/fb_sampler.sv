`timescale 1ns/1ps

// The Gray count is taken on the falling reference edge, about half a reference period away from
// both the fb edges in lock and the logic clock, so a sample is either the old or the new count.
module fb_sampler (
    input  logic        ref_clk,
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] gray,
    output logic [11:0] count
);
    logic [11:0] meta, gray_sync;
    logic [11:0] binary;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            meta <= '0;
            gray_sync <= '0;
        end else begin
            meta <= gray;
            gray_sync <= meta;
        end

    always_comb
        for (int i = 0; i < 12; i++)
            binary[i] = ^(gray_sync >> i);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= '0;
        else count <= binary;
endmodule
