`timescale 1ns/1ps

module lastide_logic (
    input  logic       lclk,
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       flag,
    input  logic       rst_n,

    // register port
    input  logic       req,
    input  logic       write,
    input  logic [3:0] address,
    input  logic [7:0] write_data,
    output logic       ack,
    output logic [7:0] read_data,

    // analog controls
    output logic       en,
    output logic       inj_en,
    output logic       det_en,
    output logic       pump_en,
    output logic       preset,
    output logic       div_rst,
    output logic       pfd_rst,
    output logic       clear,
    output logic [4:0] band,
    output logic [5:0] delay,
    output logic [3:0] pump_trim
);
    logic [11:0] gray, fb_count;
    logic        flag_sync;

    logic       start, standby, band_override, delay_override;
    logic       band_write, delay_write, half_write;
    logic [5:0] code_value;
    logic [7:0] standby_limit;

    logic [3:0] state;
    logic       lock, lost, band_fail, timing_fail, dead_clock;
    logic [5:0] centre, lower, upper, half;
    logic [7:0] wraps;

    fb_counter counter (.fb(fb), .rst_n(rst_n), .gray(gray));

    fb_sampler sampler (.ref_clk(ref_clk), .clk(lclk), .rst_n(rst_n), .gray(gray), .count(fb_count));

    sync2 flag_synchroniser (.clk(lclk), .rst_n(rst_n), .d(flag), .q(flag_sync));

    register_block registers (
        .clk(lclk), .rst_n(rst_n), .req(req), .write(write), .address(address),
        .write_data(write_data), .ack(ack), .read_data(read_data),
        .start(start), .standby(standby), .band_override(band_override),
        .delay_override(delay_override), .pump_trim(pump_trim), .standby_limit(standby_limit),
        .band_write(band_write), .delay_write(delay_write), .half_write(half_write),
        .code_value(code_value),
        .band(band), .delay(centre), .half(half), .state(state), .lock(lock), .lost(lost),
        .band_fail(band_fail), .timing_fail(timing_fail), .dead_clock(dead_clock),
        .lower(lower), .upper(upper), .wraps(wraps)
    );

    sequencer control (
        .clk(lclk), .rst_n(rst_n), .fb_count(fb_count), .flag(flag_sync),
        .start(start), .standby(standby), .band_override(band_override),
        .delay_override(delay_override), .standby_limit(standby_limit),
        .band_write(band_write), .delay_write(delay_write), .half_write(half_write),
        .code_value(code_value),
        .en(en), .inj_en(inj_en), .det_en(det_en), .pump_en(pump_en), .preset(preset),
        .div_rst(div_rst), .pfd_rst(pfd_rst), .clear(clear), .band(band), .delay(delay),
        .state(state), .lock(lock), .lost(lost), .band_fail(band_fail),
        .timing_fail(timing_fail), .dead_clock(dead_clock), .centre(centre),
        .lower(lower), .upper(upper), .half(half), .wraps(wraps)
    );
endmodule
