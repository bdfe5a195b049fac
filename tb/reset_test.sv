`timescale 1ns/1ps

// Every output bit must be 0 or 1 while reset is held and for 64 logic cycles after its release.
// The fb and flag inputs are left unknown until after the release, as the analog side may be off.
module reset_test;
    logic lclk = 1'b0, ref_clk = 1'b0, fb = 1'bx, flag = 1'bx, rst_n = 1'bx;
    logic req = 1'b0, write = 1'b0;
    logic [3:0] address = 4'h0;
    logic [7:0] write_data = 8'h00;

    logic ack, en, inj_en, det_en, pump_en, preset, div_rst, pfd_rst, clear;
    logic [7:0] read_data;
    logic [4:0] band;
    logic [5:0] delay;
    logic [3:0] pump_trim;

    lastide_logic dut (.*);

    always #2 ref_clk = ~ref_clk;
    always @(posedge ref_clk) lclk <= #0.1 ~lclk;

    localparam int WIDTH = 32;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    assign outputs = {ack, read_data, en, inj_en, det_en, pump_en, preset, div_rst, pfd_rst, clear,
                      band, delay, pump_trim};

    task automatic look();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    initial begin
        #0.5 rst_n = 1'b0;
        #0.5 look();
        repeat (8) @(negedge lclk) look();
        rst_n = 1'b1;
        repeat (64) @(negedge lclk) look();
        fb = 1'b0;
        flag = 1'b0;
        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != 0) $display("unknown output bits %b", unknown);
        $finish;
    end
endmodule
