`timescale 1ns/1ps

// Conversion controller of the Lobira channel. After reset release it keeps the ring running for a
// 128-cycle wake-up blank, then stops it for two cycles and restarts it on a CLK edge, so the ring always
// starts in the same phase to CLK. MODE 00 counts FOUT edges for 2^(10+2*WINDOW) cycles, and MODE x1 times
// 2^(5+2*WINDOW) periods from the restart and divides a constant by that span, so COUNT is FOUT in 2 Hz
// units. With MODE 1x the controller raises sleep at VALID and holds COUNT and VALID through ready falling.
// SEL is sampled with WINDOW and MODE at release, and a selected reference holds the blank at its start
// until the bandgap's ref_ready is high, with no timeout, so a reference that never starts leaves VALID low.
module lobira_controller (
    input  logic        clk,
    input  logic        en,
    input  logic        ready,
    input  logic        ref_ready,
    input  logic        fout,
    input  logic [1:0]  window,
    input  logic [1:0]  mode,
    input  logic [1:0]  sel,
    output logic [15:0] count,
    output logic        valid,
    output logic        run,
    output logic        sleep,
    output logic [1:0]  sel_sampled
);

    typedef enum logic [2:0] {BLANK, RESTART, GATE, MEASURE, DIVIDE, DONE} state_t;

    // reset synchroniser
    // Once sleep is high, ready falls because the channel turns its reference off. We keep ready out of the
    // reset then, so COUNT and VALID hold until EN falls.
    logic enable_n;
    logic [1:0] reset_pipe;
    logic reset_n;

    assign enable_n = ~(en & (ready | sleep));

    always_ff @(posedge clk or posedge enable_n)
        if (enable_n) reset_pipe <= 2'b00;
        else          reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // fout synchroniser and edge detector
    logic [2:0] fout_pipe;
    logic fout_rise;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) fout_pipe <= 3'b000;
        else          fout_pipe <= {fout_pipe[1:0], fout};

    assign fout_rise = fout_pipe[1] & ~fout_pipe[2];

    // ref_ready synchroniser
    // ref_ready only holds the blank. It never resets the controller, because a reset would clear the
    // sampled SEL that enables the bandgap, and the reference would never start.
    logic [1:0] ref_ready_pipe;
    logic reference;
    logic reference_wait;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) ref_ready_pipe <= 2'b00;
        else          ref_ready_pipe <= {ref_ready_pipe[0], ref_ready};

    assign reference = sel_sampled[0] ^ sel_sampled[1];
    assign reference_wait = reference & ~ref_ready_pipe[1];

    // sequencer registers
    state_t state;
    logic [18:0] timer;
    logic [15:0] tally;
    logic [15:0] tally_next;
    logic tally_full;

    assign tally_next = tally + 16'd1;
    assign tally_full = (tally == 16'hffff);

    // settings sampled at reset release
    logic [1:0] span;
    logic reciprocal;
    logic asleep_after;
    logic settings_taken;

    // The FOUT synchroniser and edge detector add two cycles, so a gate count takes its edges over the
    // window shifted by two cycles, and no edge from before the restart is counted. A reciprocal count
    // starts its timer at -2 instead, so at the counting edge of the (P+1)-th rise the timer reads
    // cycles - 1, and the timeout falls 2^(12+2*WINDOW) cycles after the restart.
    logic [18:0] window_last;
    logic [18:0] timeout_last;
    logic [15:0] periods;
    logic [30:0] dividend;
    logic after_restart;

    // reciprocal constant
    // The ring's first edge comes 0.106 of a period after run rises (the oscillator bench on the extracted
    // ring at tt and 140 nA, 2.159 us at 49.19 kHz), so the (P+1)-th rise comes (P + 0.106) / FOUT after
    // the restart edge, and FOUT / 2 Hz is (P + 0.106) * 1e6 / (2 * cycles) for 1 us cycles. We divide
    // (P + 0.106) * 1e6 by 2 * cycles - 1 instead, which centres the 0 to 1 cycle that a rise waits for the
    // CLK edge that samples it, so COUNT is 25,000 at 50 kHz.
    always_comb
        case (span)
            2'd0: begin
                window_last = 19'd1025;
                timeout_last = 19'd4093;
                periods = 16'd32;
                dividend = 31'd32_106_000;
            end
            2'd1: begin
                window_last = 19'd4097;
                timeout_last = 19'd16381;
                periods = 16'd128;
                dividend = 31'd128_106_000;
            end
            2'd2: begin
                window_last = 19'd16385;
                timeout_last = 19'd65533;
                periods = 16'd512;
                dividend = 31'd512_106_000;
            end
            default: begin
                window_last = 19'd65537;
                timeout_last = 19'd262141;
                periods = 16'd2048;
                dividend = 31'd2_048_106_000;
            end
        endcase

    assign after_restart = state == GATE ? timer >= 19'd2 : ~&timer[18:1];

    // divider
    // Restoring division, one quotient bit a cycle into the low end of the tally, with the low half of
    // the dividend shifted out of its top. The timer holds the span while it runs. A quotient of 2^16 or
    // more starts from a remainder equal to the divisor, which gives 65535 in the same 16 cycles.
    logic [19:0] divisor;
    logic [19:0] remainder;
    logic [20:0] trial;
    logic [3:0] step;
    logic overflow;
    logic timed;

    assign divisor = {timer, 1'b1};
    assign trial = {remainder, tally[15]} - {1'b0, divisor};
    assign overflow = {5'd0, dividend[30:16]} >= divisor;
    assign timed = after_restart && fout_rise && tally == periods;

    // end of a conversion
    logic finish;

    always_comb
        case (state)
            GATE:    finish = timer == window_last;
            MEASURE: finish = !timed && timer == timeout_last;
            DIVIDE:  finish = step == 4'd15;
            default: finish = 1'b0;
        endcase

    // sequencer
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= BLANK;
            timer <= '0;
            span <= '0;
            reciprocal <= 1'b0;
            asleep_after <= 1'b0;
            settings_taken <= 1'b0;
            sel_sampled <= 2'b00;
            tally <= '0;
            remainder <= '0;
            step <= '0;
            count <= '0;
            valid <= 1'b0;
            run <= 1'b0;
        end else begin
            if (finish) valid <= 1'b1;

            case (state)
                // The settings are taken once, on the first cycle after release, since a reference may hold
                // the timer at zero for many cycles after that. SEL 11 is kept as 00, so the channel's enable
                // gate only ever sees VIN or one reference.
                BLANK: begin
                    run <= 1'b1;
                    if (!settings_taken) begin
                        span <= window;
                        reciprocal <= mode[0];
                        asleep_after <= mode[1];
                        sel_sampled <= sel == 2'b11 ? 2'b00 : sel;
                        settings_taken <= 1'b1;
                    end
                    if (reference_wait) begin
                        timer <= '0;
                    end else if (timer == 19'd127) begin
                        state <= RESTART;
                        run <= 1'b0;
                        timer <= '0;
                    end else begin
                        timer <= timer + 19'd1;
                    end
                end

                // two cycles with the ring parked
                RESTART: begin
                    if (timer == 19'd1) begin
                        if (reciprocal) state <= MEASURE;
                        else            state <= GATE;
                        run <= 1'b1;
                        timer <= reciprocal ? 19'h7fffe : 19'd0;
                        tally <= '0;
                    end else begin
                        timer <= timer + 19'd1;
                    end
                end

                GATE: begin
                    if (after_restart && fout_rise && !tally_full)
                        tally <= tally_next;
                    if (finish) begin
                        state <= DONE;
                        count <= (fout_rise && !tally_full) ? tally_next : tally;
                    end else begin
                        timer <= timer + 19'd1;
                    end
                end

                // A stopped or very slow ring ends at the timeout with COUNT 0, below every timed span.
                MEASURE: begin
                    if (timed) begin
                        state <= DIVIDE;
                        step <= '0;
                        remainder <= overflow ? divisor : {5'd0, dividend[30:16]};
                        tally <= overflow ? 16'd0 : dividend[15:0];
                    end else if (finish) begin
                        state <= DONE;
                    end else begin
                        if (after_restart && fout_rise)
                            tally <= tally_next;
                        timer <= timer + 19'd1;
                    end
                end

                DIVIDE: begin
                    tally <= {tally[14:0], ~trial[20]};
                    remainder <= trial[20] ? {remainder[18:0], tally[15]} : trial[19:0];
                    step <= step + 4'd1;
                    if (finish) begin
                        state <= DONE;
                        count <= {tally[14:0], ~trial[20]};
                    end
                end

                default: ;
            endcase
        end

    // sleep
    // Only EN clears sleep. A flop cleared by the controller's own reset would close a loop through the
    // reset, which sleep holds off.
    always_ff @(posedge clk or negedge en)
        if (!en)                                    sleep <= 1'b0;
        else if (finish && asleep_after) sleep <= 1'b1;

endmodule
