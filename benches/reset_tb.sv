`timescale 1ns/1ps

// Reset test of the conversion controller in Icarus
module lobira_reset_tb;

    // Reset is EN low, or ready low before VALID of a sleep mode, so while one of them holds the controller
    // in reset, the other one can be 0, 1 or x, and so can FOUT, both WINDOW bits, both MODE bits, both SEL
    // bits, ref_ready and CLK (which also runs in a fourth case). One controller is placed for each case,
    // 648 in all. SEL and ref_ready take their levels from WINDOW, FOUT and MODE, so that every pair of their
    // levels meets every level of EN, ready, MODE and CLK. We keep to 648 controllers, because Icarus took
    // over 14 minutes to elaborate the 5832 of a full product. Every input is x up to 100 ns, as on a supply
    // ramp, and the case's levels follow at once. EN is then low for all cases, as the host holds it until
    // the supplies are up, and the case's levels come back. The outputs are sampled every 1 us from 1 ns
    // after EN falls, through a release with every input known and ref_ready high, a conversion of window 0
    // (MODE 00, 11 and 01 and SEL 00, 10 and 11 for the levels 0, 1 and x), and a second reset with the held
    // values of the case.
    localparam int HOLDERS = 2;
    localparam int LEVELS = 3;
    localparam int CLOCKS = 4;
    localparam int CASES = HOLDERS * LEVELS * LEVELS * LEVELS * LEVELS * CLOCKS;

    localparam real APPLY_NS = 100.0;
    localparam real EN_LOW_NS = 20000.25;
    localparam real HELD_NS = 25000.25;
    localparam real KNOWN_NS = 45000.25;
    localparam real RELEASE_NS = 50000.25;
    localparam real AGAIN_NS = 1350000.25;
    localparam real END_NS = 1370000.25;

    typedef enum int {POWER_UP, HELD_FROM_POWER_UP, EN_LOW, HELD, KNOWN, RUNNING, HELD_AGAIN} phase_t;
    phase_t phase = POWER_UP;

    function automatic logic level(input int code);
        case (code)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic string name(input int code);
        case (code)
            0: return "0";
            1: return "1";
            2: return "x";
            default: return "running";
        endcase
    endfunction

    logic clock = 1'b0;
    always #500 clock = ~clock;

    // free-running FOUT of 50 kHz once the inputs are known
    logic ring = 1'b0;
    always #10000 ring = ~ring;

    // tallies, which each case adds to once at the end
    int failed = 0;
    int converted = 0;
    int stuck = 0;

    for (genvar index = 0; index < CASES; index++) begin : cases
        localparam int HOLDER = index % HOLDERS;
        localparam int OTHER = index / HOLDERS % LEVELS;
        localparam int FOUT_LEVEL = index / (HOLDERS * LEVELS) % LEVELS;
        localparam int WINDOW_LEVEL = index / (HOLDERS * LEVELS * LEVELS) % LEVELS;
        localparam int MODE_LEVEL = index / (HOLDERS * LEVELS * LEVELS * LEVELS) % LEVELS;
        localparam int SEL_LEVEL = (WINDOW_LEVEL + MODE_LEVEL) % LEVELS;
        localparam int REF_LEVEL = (FOUT_LEVEL + MODE_LEVEL) % LEVELS;
        localparam int CLOCK = index / (HOLDERS * LEVELS * LEVELS * LEVELS * LEVELS);
        localparam logic [1:0] RUN_MODE = MODE_LEVEL == 0 ? 2'b00 : MODE_LEVEL == 1 ? 2'b11 : 2'b01;
        localparam logic [1:0] RUN_SEL = SEL_LEVEL == 0 ? 2'b00 : SEL_LEVEL == 1 ? 2'b10 : 2'b11;

        logic clk;
        logic en;
        logic ready;
        logic ref_ready;
        logic fout;
        logic [1:0] window;
        logic [1:0] mode;
        logic [1:0] sel;
        logic [15:0] count;
        logic valid;
        logic run;
        logic sleep;
        logic [1:0] sel_sampled;

        logic held;
        assign held = phase == HELD_FROM_POWER_UP || phase == HELD || phase == HELD_AGAIN;

        assign en = phase == POWER_UP ? 1'bx
                  : phase == EN_LOW ? 1'b0
                  : held ? (HOLDER == 0 ? 1'b0 : level(OTHER))
                  : phase == KNOWN ? HOLDER != 0
                  : 1'b1;
        assign ready = phase == POWER_UP ? 1'bx
                     : held || phase == EN_LOW ? (HOLDER == 1 ? 1'b0 : level(OTHER))
                     : phase == KNOWN ? HOLDER != 1
                     : 1'b1;
        assign fout = phase == POWER_UP ? 1'bx
                    : held || phase == EN_LOW ? level(FOUT_LEVEL)
                    : phase == KNOWN ? 1'b0
                    : ring;
        assign window = phase == POWER_UP ? 2'bxx : held || phase == EN_LOW ? {2{level(WINDOW_LEVEL)}} : 2'b00;
        assign mode = phase == POWER_UP ? 2'bxx : held || phase == EN_LOW ? {2{level(MODE_LEVEL)}} : RUN_MODE;
        assign sel = phase == POWER_UP ? 2'bxx : held || phase == EN_LOW ? {2{level(SEL_LEVEL)}} : RUN_SEL;
        assign ref_ready = phase == POWER_UP ? 1'bx : held || phase == EN_LOW ? level(REF_LEVEL) : 1'b1;
        assign clk = phase == POWER_UP ? 1'bx : (held || phase == EN_LOW) && CLOCK < LEVELS ? level(CLOCK) : clock;

        lobira_controller dut (.*);

        bit unknown = 1'b0;
        real first_unknown;
        bit power_up_unknown = 1'b0;
        bit valid_seen = 1'b0;

        always @(posedge valid) if (phase == RUNNING) valid_seen = 1'b1;

        // sampling
        // From a power-up with EN high only EN low resets, because the flops may start in sleep, where
        // ready low does not reset. Unknowns before EN first falls are kept apart from those after it.
        initial begin
            #(APPLY_NS + 1.0);
            while ($realtime < END_NS) begin
                if ($isunknown({count, valid, run, sleep, sel_sampled})) begin
                    if ($realtime < EN_LOW_NS) begin
                        power_up_unknown = 1'b1;
                    end else if ($realtime > EN_LOW_NS + 1.0 && !unknown) begin
                        unknown = 1'b1;
                        first_unknown = $realtime;
                    end
                end
                #1000;
            end

            if (unknown)
                $display({"unknown outputs from %.3f us: %s low, %s at %s, FOUT %s, WINDOW %s, MODE %s, SEL %s, ",
                          "ref_ready %s, CLK %s"},
                         first_unknown / 1000.0, HOLDER == 0 ? "EN" : "ready", HOLDER == 0 ? "ready" : "EN",
                         name(OTHER), name(FOUT_LEVEL), name(WINDOW_LEVEL), name(MODE_LEVEL), name(SEL_LEVEL),
                         name(REF_LEVEL), name(CLOCK));
            failed += unknown;
            stuck += power_up_unknown;
            converted += valid_seen;
        end
    end

    initial begin
        #(APPLY_NS) phase = HELD_FROM_POWER_UP;
        #(EN_LOW_NS - APPLY_NS) phase = EN_LOW;
        #(HELD_NS - EN_LOW_NS) phase = HELD;
        #(KNOWN_NS - HELD_NS) phase = KNOWN;
        #(RELEASE_NS - KNOWN_NS) phase = RUNNING;
        #(AGAIN_NS - RELEASE_NS) phase = HELD_AGAIN;
        #(END_NS - AGAIN_NS + 1000.0);

        $display("reset_cases = %0d", CASES);
        $display("reset_conversions = %0d", converted);
        $display("power_up_unknown = %0d", stuck);
        $display("unknown_outputs = %0d", failed);
        $finish;
    end

endmodule
