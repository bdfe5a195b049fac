`timescale 1ns/1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] fb_count,
    input  logic        flag,

    // control
    input  logic        start,
    input  logic        standby,
    input  logic        band_override,
    input  logic        delay_override,
    input  logic [7:0]  standby_limit,
    input  logic        band_write,
    input  logic        delay_write,
    input  logic        half_write,
    input  logic [5:0]  code_value,

    // analog controls
    output logic        en,
    output logic        inj_en,
    output logic        det_en,
    output logic        pump_en,
    output logic        preset,
    output logic        div_rst,
    output logic        pfd_rst,
    output logic        clear,
    output logic [4:0]  band,
    output logic [5:0]  delay,

    // status
    output logic [3:0]  state,
    output logic        lock,
    output logic        lost,
    output logic        band_fail,
    output logic        timing_fail,
    output logic        dead_clock,
    output logic [5:0]  centre,
    output logic [5:0]  lower,
    output logic [5:0]  upper,
    output logic [5:0]  half,
    output logic [7:0]  wraps
);
    localparam logic [3:0] IDLE = 4'd0, START = 4'd1, BAND = 4'd2, ACQUIRE = 4'd3, TIMING = 4'd4,
                           LOCKING = 4'd5, LOCKED = 4'd6, STANDBY = 4'd7, WAKE = 4'd8,
                           RELEASE = 4'd9, SETTLE = 4'd10, HALT = 4'd11;

    // step lengths in logic cycles
    localparam int START_CYCLES = 64;
    localparam int DIVIDER_HOLD = 32;
    localparam int ACQUIRE_CYCLES = 192;
    localparam int CHECK_PERIOD = 1024;
    localparam int WAKE_CYCLES = 8;
    localparam int PRESET_CYCLES = 16;
    localparam int RELEASE_TIMEOUT = 16;
    localparam int SETTLE_CYCLES = 48;

    logic [9:0]  timer;
    logic [18:0] asleep;
    logic        long_sleep;
    logic [9:0]  wake_last;
    logic        short_windows;
    logic        codes_valid;
    logic [11:0] fb_mark;
    logic        entered;
    logic        counting, injecting;
    logic [3:0]  previous;

    // fb count windows
    logic        window_run, window_restart, window_done, window_active;
    logic [1:0]  window_length;
    logic [11:0] window_count;

    // band search
    logic        band_start, band_busy, band_done, band_failed, band_dead, band_restart;
    logic [1:0]  band_length;
    logic [4:0]  band_trial;
    logic [4:0]  band_code;

    // timing search
    logic        timing_full, timing_check, timing_busy, timing_done, timing_failed, timing_wrap;
    logic        timing_lock, timing_inj, timing_clear;
    logic [5:0]  timing_delay;

    // lock
    logic        lock_restart, locked, loss;
    logic [11:0] expected;

    assign entered = state != previous;

    fb_window window (
        .clk(clk), .rst_n(rst_n), .run(window_run),
        .restart(state == BAND ? band_restart : window_restart),
        .length(state == BAND ? band_length : window_length),
        .fb_count(fb_count), .done(window_done), .count(window_count), .active(window_active)
    );

    band_search bands (
        .clk(clk), .rst_n(rst_n), .start(band_start), .abort(state != BAND),
        .window_done(window_done), .window_count(window_count), .window_active(window_active),
        .window_restart(band_restart), .window_length(band_length),
        .band(band_trial), .busy(band_busy), .done(band_done), .fail(band_failed), .dead(band_dead)
    );

    timing_search timing (
        .clk(clk), .rst_n(rst_n), .abort(!(state == TIMING || state == LOCKING || state == LOCKED)),
        .start_full(timing_full), .start_check(timing_check),
        .in_lock(timing_lock), .flag(flag),
        .load_centre(delay_write), .load_half(half_write), .load_value(code_value),
        .delay(timing_delay), .inj_en(timing_inj), .clear(timing_clear),
        .busy(timing_busy), .done(timing_done), .fail(timing_failed), .wrap(timing_wrap),
        .lower(lower), .upper(upper), .centre(centre), .half(half)
    );

    lock_detect lock_windows (
        .clk(clk), .rst_n(rst_n), .restart(lock_restart),
        .window_done(window_done), .window_count(window_count), .expected(expected),
        .locked(locked), .loss(loss)
    );

    assign window_length = (short_windows && !locked) ? 2'd0 : 2'd1;
    assign expected = (window_length == 2'd0) ? 12'd64 : 12'd256;
    assign counting = state == ACQUIRE || state == TIMING || state == LOCKING || state == LOCKED;
    assign window_run = state == BAND || counting;
    assign window_restart = entered || (state == LOCKED && previous == LOCKING);
    assign lock_restart = !(state == LOCKING || state == LOCKED) || (entered && state == LOCKING);
    assign long_sleep = asleep[18:10] > 9'(standby_limit);
    assign wake_last = long_sleep ? 10'(PRESET_CYCLES - 1) : 10'(WAKE_CYCLES - 1);

    // analog controls of each step
    always_comb begin
        en = 1'b1;
        det_en = 1'b1;
        pump_en = 1'b0;
        preset = 1'b0;
        div_rst = 1'b0;
        pfd_rst = 1'b1;
        timing_lock = 1'b0;
        case (state)
            IDLE, STANDBY, HALT: begin
                en = 1'b0;
                det_en = 1'b0;
                div_rst = 1'b1;
            end
            START: begin
                det_en = 1'b0;
                preset = 1'b1;
                div_rst = entered || timer < 10'(DIVIDER_HOLD);
            end
            BAND: begin
                det_en = 1'b0;
                preset = 1'b1;
            end
            ACQUIRE, TIMING: begin
                pump_en = 1'b1;
                pfd_rst = 1'b0;
            end
            LOCKING, LOCKED: begin
                pump_en = 1'b1;
                pfd_rst = 1'b0;
                timing_lock = 1'b1;
            end
            WAKE: begin
                preset = long_sleep;
                div_rst = 1'b1;
                timing_lock = !long_sleep;
            end
            RELEASE: begin
                preset = long_sleep;
                timing_lock = !long_sleep;
            end
            SETTLE: begin
                pump_en = 1'b1;
                pfd_rst = 1'b0;
            end
            default: ;
        endcase
    end

    assign injecting = state == TIMING || state == LOCKING || state == LOCKED || state == WAKE ||
                       state == RELEASE;
    assign inj_en = injecting && timing_inj;
    assign clear = timing_clear;
    assign delay = timing_delay;
    assign band = (state == BAND) ? band_trial : band_code;
    assign lock = state == LOCKED;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            previous <= IDLE;
            timer <= '0;
            asleep <= '0;
            short_windows <= 1'b0;
            codes_valid <= 1'b0;
            fb_mark <= '0;
            band_code <= 5'd16;
            band_start <= 1'b0;
            timing_full <= 1'b0;
            timing_check <= 1'b0;
            lost <= 1'b0;
            band_fail <= 1'b0;
            timing_fail <= 1'b0;
            dead_clock <= 1'b0;
            wraps <= '0;
        end else begin
            previous <= state;
            band_start <= 1'b0;
            timing_full <= 1'b0;
            timing_check <= 1'b0;
            timer <= entered ? 10'd0 : timer + 10'd1;
            if (band_write && !band_busy) band_code <= code_value[4:0];
            if (timing_wrap && wraps != 8'hff) wraps <= wraps + 8'd1;

            // a dead or doubled fb count stops every step that counts
            if (window_done && !window_active && counting) begin
                dead_clock <= 1'b1;
                state <= HALT;
            end else if (standby && !(state == IDLE || state == STANDBY || state == HALT)) begin
                asleep <= '0;
                state <= STANDBY;
            end else
                case (state)
                    IDLE, HALT:
                        if (start) begin
                            lost <= 1'b0;
                            band_fail <= 1'b0;
                            timing_fail <= 1'b0;
                            dead_clock <= 1'b0;
                            wraps <= '0;
                            codes_valid <= 1'b0;
                            short_windows <= 1'b0;
                            state <= START;
                        end

                    START:
                        if (!entered && timer == 10'(START_CYCLES - 1)) begin
                            if (band_override) state <= ACQUIRE;
                            else begin
                                band_start <= 1'b1;
                                state <= BAND;
                            end
                        end

                    BAND:
                        if (band_done) begin
                            band_code <= band_trial;
                            state <= ACQUIRE;
                        end else if (band_failed) begin
                            band_fail <= 1'b1;
                            state <= HALT;
                        end else if (band_dead) begin
                            dead_clock <= 1'b1;
                            state <= HALT;
                        end

                    ACQUIRE:
                        if (!entered && timer == 10'(ACQUIRE_CYCLES - 1)) begin
                            if (delay_override) state <= LOCKING;
                            else begin
                                timing_full <= 1'b1;
                                state <= TIMING;
                            end
                        end

                    TIMING:
                        if (timing_done) state <= LOCKING;
                        else if (timing_failed) begin
                            timing_fail <= 1'b1;
                            state <= HALT;
                        end

                    LOCKING:
                        if (!entered && locked) begin
                            codes_valid <= 1'b1;
                            short_windows <= 1'b0;
                            state <= LOCKED;
                        end

                    // the timer runs the 1024-cycle in-lock check
                    LOCKED:
                        if (loss) begin
                            lost <= 1'b1;
                            short_windows <= 1'b0;
                            state <= START;
                        end else if (timing_failed) begin
                            timing_fail <= 1'b1;
                            state <= HALT;
                        end else if (!entered && timer == 10'(CHECK_PERIOD - 1) && !timing_busy)
                            timing_check <= 1'b1;

                    STANDBY: begin
                        if (asleep != '1) asleep <= asleep + 19'd1;
                        if (!standby) begin
                            if (codes_valid) state <= WAKE;
                            else begin
                                short_windows <= 1'b0;
                                state <= START;
                            end
                        end
                    end

                    // oscillator on, injection on unless vctrl is preset, dividers held
                    WAKE:
                        if (!entered && timer == wake_last) begin
                            fb_mark <= fb_count;
                            state <= RELEASE;
                        end

                    // the pfd leaves reset once the first fb edge is counted
                    RELEASE:
                        if (fb_count != fb_mark) begin
                            short_windows <= 1'b1;
                            state <= long_sleep ? SETTLE : LOCKING;
                        end else if (!entered && timer == 10'(RELEASE_TIMEOUT - 1)) begin
                            dead_clock <= 1'b1;
                            state <= HALT;
                        end

                    SETTLE:
                        if (!entered && timer == 10'(SETTLE_CYCLES - 1)) state <= LOCKING;

                    default: state <= IDLE;
                endcase
        end
endmodule
