`timescale 1ns/1ps

// Gated search of the delay code against the envelope flag. A test clears the flag, injects for
// one logic cycle at the code under test, reads the flag and leaves the injection off for 16
// cycles. In lock the injection returns to the window centre once the flag is read.
module timing_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,
    input  logic       start_full,
    input  logic       start_check,
    input  logic       in_lock,
    input  logic       flag,
    input  logic       load_centre,
    input  logic       load_half,
    input  logic [5:0] load_value,
    output logic [5:0] delay,
    output logic       inj_en,
    output logic       clear,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic       wrap,
    output logic [5:0] lower,
    output logic [5:0] upper,
    output logic [5:0] centre,
    output logic [5:0] half
);
    localparam int RECOVER = 16;
    localparam int READ = 3;

    // single test
    localparam logic [1:0] T_IDLE = 2'd0, T_CLEAR = 2'd1, T_INJECT = 2'd2, T_WAIT = 2'd3;

    logic [1:0] test_state;
    logic [5:0] test_code;
    logic [3:0] test_wait;
    logic       test_go, test_done, test_noisy, test_read;
    logic [5:0] test_request;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            test_state <= T_IDLE;
            test_code <= '0;
            test_wait <= '0;
            test_done <= 1'b0;
            test_noisy <= 1'b0;
            test_read <= 1'b0;
        end else begin
            test_done <= 1'b0;
            if (abort) test_state <= T_IDLE;
            else case (test_state)
                T_IDLE:
                    if (test_go) begin
                        test_code <= test_request;
                        test_read <= 1'b0;
                        test_state <= T_CLEAR;
                    end
                T_CLEAR: test_state <= T_INJECT;
                T_INJECT: begin
                    test_wait <= '0;
                    test_state <= T_WAIT;
                end
                T_WAIT: begin
                    test_wait <= test_wait + 4'd1;
                    if (test_wait == 4'(READ)) begin
                        test_noisy <= flag;
                        test_read <= 1'b1;
                    end
                    if (test_wait == 4'(RECOVER - 1)) begin
                        test_done <= 1'b1;
                        test_state <= T_IDLE;
                    end
                end
            endcase
        end

    // search steps
    typedef enum logic [4:0] {
        IDLE, COARSE, PICK, GOT_LOWER, GOT_UPPER, GOT_NEXT, GOT_PREVIOUS,
        CHECK_LOWER, CHECK_UPPER, CHECK_DECIDE, SEED_UP, SEED_DOWN, EDGES, GOT_EDGE_LOWER,
        GOT_EDGE_UPPER, CENTRE, WRAP_TEST, WRAP_GAP, SCAN, FINISH, FAILED
    } step_t;

    step_t step, after;

    logic [15:0] coarse;
    logic [4:0]  index;
    logic        pending;
    logic        wrapped;
    logic        lower_noisy;
    logic [5:0]  seed;

    // one scan: test from scan_code toward scan_stop until the flag reads as wanted
    logic [5:0] scan_code, scan_stop;
    logic       scan_up, scan_noisy, scan_found;

    logic [5:0] good_lower, good_upper, good_centre, good_half;

    // coarse windows: kq opens the first complete quiet window, kn closes it, km opens the next
    // (16 stands for the code past the range) and kp is the last quiet coarse code before kq - 1
    logic [4:0] kq, kn, km, kp;
    logic       kq_found, kn_found, kp_found;

    always_comb begin
        kq = '0;
        kq_found = 1'b0;
        for (int k = 15; k >= 1; k--)
            if (coarse[k-1] && !coarse[k]) begin
                kq = 5'(k);
                kq_found = 1'b1;
            end
        kn = '0;
        kn_found = 1'b0;
        for (int k = 15; k >= 1; k--)
            if (5'(k) > kq && coarse[k]) begin
                kn = 5'(k);
                kn_found = 1'b1;
            end
        km = 5'd16;
        for (int k = 15; k >= 1; k--)
            if (5'(k) > kn && !coarse[k])
                km = 5'(k);
        kp = '0;
        kp_found = 1'b0;
        for (int k = 0; k <= 14; k++)
            if (5'(k + 1) < kq && !coarse[k]) begin
                kp = 5'(k);
                kp_found = 1'b1;
            end
    end

    logic [6:0] quarter, wrap_up, wrap_down;
    assign quarter = 7'(half >> 1);
    assign wrap_up = 7'(centre) + 7'(half);
    assign wrap_down = 7'(centre) - 7'(half);

    assign busy = step != IDLE;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step <= IDLE;
            after <= IDLE;
            coarse <= '0;
            index <= '0;
            pending <= 1'b0;
            wrapped <= 1'b0;
            lower_noisy <= 1'b0;
            seed <= '0;
            scan_code <= '0;
            scan_stop <= '0;
            scan_up <= 1'b0;
            scan_noisy <= 1'b0;
            scan_found <= 1'b0;
            lower <= '0;
            upper <= '0;
            centre <= 6'd32;
            half <= 6'd31;
            good_lower <= '0;
            good_upper <= '0;
            good_centre <= '0;
            good_half <= '0;
            test_go <= 1'b0;
            test_request <= '0;
            done <= 1'b0;
            fail <= 1'b0;
            wrap <= 1'b0;
        end else begin
            test_go <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            wrap <= 1'b0;
            if (!busy && load_centre) centre <= load_value;
            if (!busy && load_half) half <= load_value;
            if (abort && step != IDLE) begin
                lower <= good_lower;
                upper <= good_upper;
                centre <= good_centre;
                half <= good_half;
                step <= IDLE;
            end else case (step)
                IDLE: begin
                    good_lower <= lower;
                    good_upper <= upper;
                    good_centre <= centre;
                    good_half <= half;
                    wrapped <= 1'b0;
                    pending <= 1'b0;
                    if (start_full) begin
                        index <= '0;
                        step <= COARSE;
                    end else if (start_check)
                        step <= CHECK_LOWER;
                end

                // every fourth code
                COARSE:
                    if (!pending) begin
                        test_request <= {index[3:0], 2'b00};
                        test_go <= 1'b1;
                        pending <= 1'b1;
                    end else if (test_done) begin
                        pending <= 1'b0;
                        coarse[index[3:0]] <= test_noisy;
                        if (index == 5'd15) step <= PICK;
                        index <= index + 5'd1;
                    end

                PICK:
                    if (!kq_found || !kn_found) step <= FAILED;
                    else begin
                        scan_code <= 6'({kq, 2'b00} - 7'd3);
                        scan_stop <= 6'({kq, 2'b00} - 7'd1);
                        scan_up <= 1'b1;
                        scan_noisy <= 1'b0;
                        after <= GOT_LOWER;
                        step <= SCAN;
                    end

                GOT_LOWER: begin
                    lower <= scan_found ? scan_code : 6'({kq, 2'b00});
                    scan_code <= 6'({kn, 2'b00} - 7'd1);
                    scan_stop <= 6'({kn, 2'b00} - 7'd3);
                    scan_up <= 1'b0;
                    scan_noisy <= 1'b0;
                    after <= GOT_UPPER;
                    step <= SCAN;
                end

                // the like (lower) edge of the next window gives the half period
                GOT_UPPER: begin
                    upper <= scan_found ? scan_code : 6'({kn, 2'b00} - 7'd4);
                    scan_code <= 6'({km, 2'b00} - 7'd3);
                    scan_stop <= (km == 5'd16) ? 6'd63 : 6'({km, 2'b00} - 7'd1);
                    scan_up <= 1'b1;
                    scan_noisy <= 1'b0;
                    after <= GOT_NEXT;
                    step <= SCAN;
                end

                // past the range, the upper edge of the window before is the like edge
                GOT_NEXT:
                    if (scan_found) begin
                        half <= scan_code - lower;
                        step <= CENTRE;
                    end else if (km != 5'd16) begin
                        half <= 6'({km, 2'b00}) - lower;
                        step <= CENTRE;
                    end else if (!kp_found)
                        step <= FAILED;
                    else begin
                        scan_code <= 6'({kp, 2'b00} + 7'd3);
                        scan_stop <= 6'({kp, 2'b00} + 7'd1);
                        scan_up <= 1'b0;
                        scan_noisy <= 1'b0;
                        after <= GOT_PREVIOUS;
                        step <= SCAN;
                    end

                GOT_PREVIOUS: begin
                    half <= upper - (scan_found ? scan_code : 6'({kp, 2'b00}));
                    step <= CENTRE;
                end

                // in lock: the codes just inside both stored edges
                CHECK_LOWER: begin
                    scan_code <= lower;
                    scan_stop <= lower;
                    scan_noisy <= 1'b1;
                    after <= CHECK_UPPER;
                    step <= SCAN;
                end

                CHECK_UPPER: begin
                    lower_noisy <= scan_found;
                    scan_code <= upper;
                    scan_stop <= upper;
                    scan_noisy <= 1'b1;
                    after <= CHECK_DECIDE;
                    step <= SCAN;
                end

                CHECK_DECIDE:
                    if (!lower_noisy && !scan_found)
                        step <= WRAP_TEST;
                    else if (!lower_noisy) begin
                        seed <= lower;
                        step <= EDGES;
                    end else if (!scan_found) begin
                        seed <= upper;
                        step <= EDGES;
                    end else if (lower == 6'd63) begin
                        scan_found <= 1'b0;
                        step <= SEED_UP;
                    end else begin
                        scan_code <= lower + 6'd1;
                        scan_stop <= 6'd63;
                        scan_up <= 1'b1;
                        scan_noisy <= 1'b0;
                        after <= SEED_UP;
                        step <= SCAN;
                    end

                SEED_UP:
                    if (scan_found) begin
                        seed <= scan_code;
                        step <= EDGES;
                    end else if (lower == 6'd0)
                        step <= FAILED;
                    else begin
                        scan_code <= lower - 6'd1;
                        scan_stop <= 6'd0;
                        scan_up <= 1'b0;
                        scan_noisy <= 1'b0;
                        after <= SEED_DOWN;
                        step <= SCAN;
                    end

                SEED_DOWN:
                    if (scan_found) begin
                        seed <= scan_code;
                        step <= EDGES;
                    end else
                        step <= FAILED;

                // both edges outward from a quiet seed
                EDGES:
                    if (seed == 6'd0) begin
                        scan_found <= 1'b0;
                        scan_code <= 6'd63;
                        step <= GOT_EDGE_LOWER;
                    end else begin
                        scan_code <= seed - 6'd1;
                        scan_stop <= 6'd0;
                        scan_up <= 1'b0;
                        scan_noisy <= 1'b1;
                        after <= GOT_EDGE_LOWER;
                        step <= SCAN;
                    end

                GOT_EDGE_LOWER: begin
                    lower <= scan_found ? scan_code + 6'd1 : 6'd0;
                    if (seed == 6'd63) begin
                        scan_found <= 1'b0;
                        step <= GOT_EDGE_UPPER;
                    end else begin
                        scan_code <= seed + 6'd1;
                        scan_stop <= 6'd63;
                        scan_up <= 1'b1;
                        scan_noisy <= 1'b1;
                        after <= GOT_EDGE_UPPER;
                        step <= SCAN;
                    end
                end

                GOT_EDGE_UPPER: begin
                    upper <= scan_found ? scan_code - 6'd1 : 6'd63;
                    step <= CENTRE;
                end

                // centre rounded from both edges
                CENTRE: begin
                    centre <= 6'((7'(lower) + 7'(upper) + 7'd1) >> 1);
                    if (wrapped) step <= FINISH;
                    else step <= WRAP_TEST;
                end

                // within a quarter period of either end the code moves by the half period
                WRAP_TEST:
                    if (7'(centre) < quarter && wrap_up <= 7'd63) begin
                        centre <= wrap_up[5:0];
                        step <= WRAP_GAP;
                    end else if (7'(centre) + quarter > 7'd63 && 7'(centre) >= 7'(half)) begin
                        centre <= wrap_down[5:0];
                        step <= WRAP_GAP;
                    end else
                        step <= FINISH;

                // one cycle with the injection off at the new code, then the edge search there
                WRAP_GAP: begin
                    wrap <= 1'b1;
                    wrapped <= 1'b1;
                    lower <= centre;
                    upper <= centre;
                    scan_code <= centre;
                    scan_stop <= 6'd63;
                    scan_up <= 1'b1;
                    scan_noisy <= 1'b0;
                    after <= SEED_UP;
                    step <= SCAN;
                end

                SCAN:
                    if (!pending) begin
                        test_request <= scan_code;
                        test_go <= 1'b1;
                        pending <= 1'b1;
                    end else if (test_done) begin
                        pending <= 1'b0;
                        if (test_noisy == scan_noisy) begin
                            scan_found <= 1'b1;
                            step <= after;
                        end else if (scan_code == scan_stop) begin
                            scan_found <= 1'b0;
                            step <= after;
                        end else
                            scan_code <= scan_up ? scan_code + 6'd1 : scan_code - 6'd1;
                    end

                FINISH: begin
                    done <= 1'b1;
                    step <= IDLE;
                end

                FAILED: begin
                    lower <= good_lower;
                    upper <= good_upper;
                    centre <= good_centre;
                    half <= good_half;
                    fail <= 1'b1;
                    step <= IDLE;
                end

                default: step <= IDLE;
            endcase
        end

    // outputs to the delay line and pulse gate
    logic testing;
    assign testing = (test_state != T_IDLE) && !(in_lock && test_read);
    assign delay = testing ? test_code : centre;
    assign inj_en = (test_state == T_INJECT) || (in_lock && !testing && step != WRAP_GAP);
    assign clear = test_state == T_CLEAR;
endmodule
