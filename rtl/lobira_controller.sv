`timescale 1ns/1ps

// Conversion controller of the Lobira channel. After reset release it keeps the ring running for a
// 128-cycle wake-up blank, then stops it for two cycles and restarts it on the CLK edge that opens the
// gate window, so the ring always starts in the same phase to CLK. Synchronised FOUT rising edges are
// counted for 2^(10+2*WINDOW) cycles, and COUNT and VALID then hold until EN or ready falls.
module lobira_controller (
    input  logic        clk,
    input  logic        en,
    input  logic        ready,
    input  logic        fout,
    input  logic [1:0]  window,
    output logic [15:0] count,
    output logic        valid,
    output logic        run
);

    localparam int BLANK_CYCLES = 128;
    localparam int RESTART_CYCLES = 2;

    // The FOUT synchroniser and edge detector add two cycles, so the tally is taken over the same span
    // shifted by two cycles. Edges of the window itself are then counted, and none from before the restart.
    localparam int SYNC_LATENCY = 2;

    typedef enum logic [1:0] {BLANK, RESTART, GATE, DONE} state_t;

    // reset synchroniser
    logic enable_n;
    logic [1:0] reset_pipe;
    logic reset_n;

    assign enable_n = ~(en & ready);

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

    // sequencer
    state_t state;
    logic [16:0] timer;
    logic [1:0] span;
    logic [15:0] tally;
    logic [16:0] window_cycles;
    logic tally_full;

    assign window_cycles = 17'd1 << (10 + 2 * span);
    assign tally_full = (tally == 16'hffff);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= BLANK;
            timer <= '0;
            span  <= '0;
            tally <= '0;
            count <= '0;
            valid <= 1'b0;
            run   <= 1'b0;
        end else begin
            case (state)
                BLANK: begin
                    run <= 1'b1;
                    if (timer == 0) span <= window;
                    if (timer == BLANK_CYCLES - 1) begin
                        state <= RESTART;
                        run   <= 1'b0;
                        timer <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                RESTART: begin
                    if (timer == RESTART_CYCLES - 1) begin
                        state <= GATE;
                        run   <= 1'b1;
                        timer <= '0;
                        tally <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                GATE: begin
                    if (timer >= SYNC_LATENCY && fout_rise && !tally_full)
                        tally <= tally + 1'b1;
                    if (timer == window_cycles + SYNC_LATENCY - 1) begin
                        state <= DONE;
                        count <= (fout_rise && !tally_full) ? tally + 1'b1 : tally;
                        valid <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                DONE: ;
            endcase
        end

endmodule
