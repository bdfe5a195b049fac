`timescale 1ns/1ps

// Four-phase handshake from any clock: address, write flag and data are held while req is high,
// so they are read only after req has passed the synchroniser.
module register_block (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       req,
    input  logic       write,
    input  logic [3:0] address,
    input  logic [7:0] write_data,
    output logic       ack,
    output logic [7:0] read_data,

    // control
    output logic       start,
    output logic       standby,
    output logic       band_override,
    output logic       delay_override,
    output logic [3:0] pump_trim,
    output logic [7:0] standby_limit,
    output logic       band_write,
    output logic       delay_write,
    output logic       half_write,
    output logic [5:0] code_value,

    // status
    input  logic [4:0] band,
    input  logic [5:0] delay,
    input  logic [5:0] half,
    input  logic [3:0] state,
    input  logic       lock,
    input  logic       lost,
    input  logic       band_fail,
    input  logic       timing_fail,
    input  logic       dead_clock,
    input  logic [5:0] lower,
    input  logic [5:0] upper,
    input  logic [7:0] wraps
);
    localparam logic [3:0] CONTROL = 4'h0, BAND = 4'h1, DELAY = 4'h2, HALF = 4'h3, TRIM = 4'h4,
                           LIMIT = 4'h5, STATUS = 4'h6, FAULT = 4'h7, LOWER = 4'h8, UPPER = 4'h9,
                           WRAPS = 4'ha;

    localparam logic [7:0] LIMIT_DEFAULT = 8'd16;

    logic req_sync;
    logic [7:0] selected;

    sync2 request (.clk(clk), .rst_n(rst_n), .d(req), .q(req_sync));

    always_comb
        case (address)
            CONTROL: selected = {4'b0, delay_override, band_override, standby, 1'b0};
            BAND:    selected = {3'b0, band};
            DELAY:   selected = {2'b0, delay};
            HALF:    selected = {2'b0, half};
            TRIM:    selected = {4'b0, pump_trim};
            LIMIT:   selected = standby_limit;
            STATUS:  selected = {timing_fail, band_fail, lost, lock, state};
            FAULT:   selected = {7'b0, dead_clock};
            LOWER:   selected = {2'b0, lower};
            UPPER:   selected = {2'b0, upper};
            WRAPS:   selected = wraps;
            default: selected = 8'h00;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ack <= 1'b0;
            read_data <= '0;
            start <= 1'b0;
            standby <= 1'b0;
            band_override <= 1'b0;
            delay_override <= 1'b0;
            pump_trim <= 4'd8;
            standby_limit <= LIMIT_DEFAULT;
            band_write <= 1'b0;
            delay_write <= 1'b0;
            half_write <= 1'b0;
            code_value <= '0;
        end else begin
            start <= 1'b0;
            band_write <= 1'b0;
            delay_write <= 1'b0;
            half_write <= 1'b0;
            if (req_sync && !ack) begin
                ack <= 1'b1;
                read_data <= selected;
                if (write) begin
                    code_value <= write_data[5:0];
                    case (address)
                        CONTROL: begin
                            start <= write_data[0];
                            standby <= write_data[1];
                            band_override <= write_data[2];
                            delay_override <= write_data[3];
                        end
                        BAND:  band_write <= 1'b1;
                        DELAY: delay_write <= 1'b1;
                        HALF:  half_write <= 1'b1;
                        TRIM:  pump_trim <= write_data[3:0];
                        LIMIT: standby_limit <= write_data;
                        default: ;
                    endcase
                end
            end else if (!req_sync && ack)
                ack <= 1'b0;
        end
endmodule
