`timescale 1ps/1ps

// The logic as one d_cosim instance: vlnggen and ivlng order ports their own way, so the analog
// side sees one input and one output vector. A register master on its own clock plays the SoC:
// it performs the writes listed in commands.txt (time in ns, address, data, all decimal) and
// keeps polling the status registers. Register reads and output changes go to events.txt.
module cosim_top (
    input  logic [4:0]  in_bits,    // rst_n flag fb ref lclk
    output logic [19:0] out_bits    // done en inj_en det_en pump_en preset div_rst pfd_rst clear b4..b0 d5..d0
);
    logic rst_n, flag, fb, ref_clk, lclk;
    assign {rst_n, flag, fb, ref_clk, lclk} = in_bits;

    // register master clock, 50 MHz with its first rising edge at 3.051 ns
    // It runs here and not as a pulse source, because every source edge cuts the analog time step.
    logic soc_clk = 1'b0;
    initial begin
        #3051;
        forever begin
            soc_clk = 1'b1;
            #10000 soc_clk = 1'b0;
            #10000;
        end
    end

    logic       req, write, ack;
    logic [3:0] address;
    logic [7:0] write_data, read_data;
    logic       en, inj_en, det_en, pump_en, preset, div_rst, pfd_rst, clear;
    logic [4:0] band;
    logic [5:0] delay;
    logic [3:0] pump_trim;

    lastide_logic dut (
        .lclk(lclk), .ref_clk(ref_clk), .fb(fb), .flag(flag), .rst_n(rst_n),
        .req(req), .write(write), .address(address), .write_data(write_data), .ack(ack),
        .read_data(read_data),
        .en(en), .inj_en(inj_en), .det_en(det_en), .pump_en(pump_en), .preset(preset),
        .div_rst(div_rst), .pfd_rst(pfd_rst), .clear(clear), .band(band), .delay(delay),
        .pump_trim(pump_trim)
    );

    logic done = 1'b0;
    assign out_bits = {done, en, inj_en, det_en, pump_en, preset, div_rst, pfd_rst, clear, band, delay};

    integer events, commands, finish, rule;
    initial begin
        events = $fopen("events.txt", "w");
        commands = $fopen("commands.txt", "r");
        // stop rule: 0 none, 1 after a status read with the lock bit, 2 after the halt state
        finish = $fopen("finish.txt", "r");
        if (finish == 0 || $fscanf(finish, "%d", rule) != 1) rule = 0;
    end

    // outputs and the state as they change
    logic [18:0] last_out = '1;
    logic [3:0]  last_state = 4'hf;
    always @(out_bits or dut.control.state) begin
        if (out_bits[18:0] !== last_out) begin
            $fdisplay(events, "O %0d %b", $time, out_bits[18:0]);
            last_out = out_bits[18:0];
        end
        if (dut.control.state !== last_state) begin
            $fdisplay(events, "T %0d %0d", $time, dut.control.state);
            last_state = dut.control.state;
        end
        $fflush(events);
    end

    // register master
    logic ack_meta, ack_sync;
    always @(posedge soc_clk) begin
        ack_meta <= ack;
        ack_sync <= ack_meta;
    end

    logic [7:0] seen [16];
    integer poll = 0;
    integer trigger = -1;
    integer next_time, next_address, next_data, found;
    logic have_command = 1'b0;
    logic [3:0] polled [8] = '{4'h6, 4'h7, 4'h6, 4'h1, 4'h6, 4'h2, 4'h6, 4'h3};
    logic [3:0] polled_more [3] = '{4'h8, 4'h9, 4'ha};

    task automatic transfer(input logic is_write, input logic [3:0] where, input logic [7:0] value);
        @(posedge soc_clk);
        write <= is_write;
        address <= where;
        write_data <= value;
        @(posedge soc_clk);
        req <= 1'b1;
        while (ack_sync !== 1'b1) @(posedge soc_clk);
        if (is_write)
            $fdisplay(events, "W %0d %0d %0d", $time, where, value);
        else if (read_data !== seen[where]) begin
            $fdisplay(events, "R %0d %0d %0d", $time, where, read_data);
            seen[where] = read_data;
        end
        if (!is_write && where == 4'h6 && read_data[4] && rule == 1 && trigger < 0) trigger = poll;
        $fflush(events);
        req <= 1'b0;
        while (ack_sync !== 1'b0) @(posedge soc_clk);
    endtask

    initial begin
        req = 1'b0;
        write = 1'b0;
        address = '0;
        write_data = '0;
        for (int i = 0; i < 16; i++) seen[i] = 8'hxx;
        @(posedge rst_n);
        forever begin
            if (!have_command) begin
                found = $fscanf(commands, "%d %d %d", next_time, next_address, next_data);
                have_command = found == 3;
                if (!have_command) next_time = -1;
            end
            if (have_command && $time >= 64'(next_time) * 1000) begin
                transfer(1'b1, 4'(next_address), 8'(next_data));
                have_command = 1'b0;
            end else begin
                if (poll % 12 < 8) transfer(1'b0, polled[poll % 12], 8'h00);
                else if (poll % 12 < 11) transfer(1'b0, polled_more[poll % 12 - 8], 8'h00);
                else transfer(1'b0, 4'h6, 8'h00);
                poll = poll + 1;
            end

            // done a whole polling round after the stop rule's event
            if (rule == 2 && trigger < 0 && dut.control.state == 4'd11) trigger = poll;
            if (trigger >= 0 && poll >= trigger + 12) done = 1'b1;
        end
    end
endmodule
