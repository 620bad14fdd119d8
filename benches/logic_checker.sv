`timescale 1ns/1ps

// Checker of the conversion controller, co-simulated in the same Icarus image as the controller. It follows
// each conversion from EN and ready rising to EN falling, measures FOUT's period inside the gate window and
// prints one line a check ("check NAME CONVERSION pass|fail DETAIL"). It knows the controller's rules but
// nothing of the stimulus, so a conversion is cut or complete only by how long EN stayed high.
module lobira_logic_checker (
    input logic        clk,
    input logic        en,
    input logic        ready,
    input logic        fout,
    input logic [1:0]  window,
    input logic [15:0] count,
    input logic        valid,
    input logic        run
);

    localparam int BLANK_CYCLES = 128;
    localparam real CLK_PERIOD_NS = 1000.0;

    // Release takes two cycles, the restart two and the synchroniser two, so a conversion that EN cuts
    // inside this many cycles of its window end is neither complete nor cut, and the stimulus avoids it.
    localparam int SLACK_CYCLES = 16;

    // EN fall to the cleared outputs and to a stopped FOUT, and the span watched after it
    localparam real CLEAR_NS = 2000.0;
    localparam real STOP_NS = 5000.0;
    localparam real WATCH_NS = 50000.0;

    logic enabled;
    assign enabled = en === 1'b1 && ready === 1'b1;

    // reporting
    int conversion = 0;

    task automatic report(input string name, input bit ok, input string detail);
        $display("check %s %0d %s %s", name, conversion, ok ? "pass" : "fail", detail);
    endtask

    function automatic int window_cycles(input logic [1:0] code);
        return 1 << (10 + 2 * code);
    endfunction

    // conversion state
    int cycle;
    logic [1:0] span;
    bit span_known;
    bit window_moved;
    int run_rises;
    int open_cycle;
    bit valid_seen;
    int valid_cycle;
    bit count_sampled;
    logic [15:0] count_held;
    bit count_moved;
    bit count_early;
    bit counting_edges;
    int edges;
    real first_edge;
    real last_edge;

    // previous conversions
    bit previous_cut = 1'b0;
    bit have_previous [4];
    real previous_frequency [4];
    int previous_count [4];

    initial
        for (int i = 0; i < 4; i++) have_previous[i] = 1'b0;

    always @(posedge enabled) begin
        conversion++;
        cycle = 0;
        span_known = 1'b0;
        window_moved = 1'b0;
        run_rises = 0;
        open_cycle = -1;
        valid_seen = 1'b0;
        valid_cycle = -1;
        count_sampled = 1'b0;
        count_moved = 1'b0;
        count_early = 1'b0;
        counting_edges = 1'b0;
        edges = 0;
    end

    // WINDOW is taken a few cycles after release, where the stimulus never moves it
    always @(posedge clk)
        if (enabled) begin
            cycle++;
            if (cycle == 4) begin
                span = window;
                span_known = 1'b1;
            end else if (span_known && window !== span) begin
                window_moved = 1'b1;
            end
        end

    always @(posedge run)
        if (enabled) begin
            run_rises++;
            if (run_rises == 2) begin
                open_cycle = cycle;
                counting_edges = 1'b1;
            end
        end

    always @(posedge valid)
        if (enabled && !valid_seen) begin
            valid_seen = 1'b1;
            valid_cycle = cycle;
            counting_edges = 1'b0;
        end

    // FOUT period inside the window
    always @(posedge fout)
        if (counting_edges) begin
            if (edges == 0) first_edge = $realtime;
            last_edge = $realtime;
            edges++;
        end

    // COUNT is read half a cycle after VALID rises and must not move after that
    always @(negedge clk)
        if (enabled) begin
            if (valid === 1'b1) begin
                if (!count_sampled) begin
                    count_held = count;
                    count_sampled = 1'b1;
                end else if (count !== count_held) begin
                    count_moved = 1'b1;
                end
            end else if (count !== 16'd0) begin
                count_early = 1'b1;
            end
        end

    // end of a conversion
    always @(negedge en)
        if (conversion > 0) finish_conversion();

    task automatic finish_conversion;
        int length;
        int needed;
        real frequency;
        real expected;
        bit count_ok;
        bit length_ok;

        length = window_cycles(span);
        needed = 2 + BLANK_CYCLES + 2 + length + 2;

        if (!span_known) begin
            report("window_sampled", 1'b0, "EN fell before WINDOW was sampled");
        end else if (cycle >= needed + SLACK_CYCLES) begin
            report("valid_raised", valid_seen, $sformatf("window %0d, %0d cycles enabled", span, cycle));

            report("valid_after_blank", valid_seen && valid_cycle - 2 > BLANK_CYCLES,
                   $sformatf("VALID at cycle %0d, release at cycle 2", valid_cycle));

            report("blank_before_window", open_cycle >= 0 && open_cycle - 2 >= BLANK_CYCLES,
                   $sformatf("window opened at cycle %0d", open_cycle));

            length_ok = valid_seen && open_cycle >= 0 && valid_cycle - open_cycle >= length
                        && valid_cycle - open_cycle <= length + 3;
            report("window_length", length_ok,
                   $sformatf("VALID %0d cycles after the window opened, window %0d is %0d cycles",
                             valid_cycle - open_cycle, span, length));

            if (edges >= 3) begin
                frequency = (edges - 1) / ((last_edge - first_edge) * 1e-9);
                expected = frequency * length * CLK_PERIOD_NS * 1e-9;
            end else begin
                frequency = 0.0;
                expected = -1.0;
            end
            count_ok = valid_seen && count_sampled && expected >= 0.0
                       && count_held >= expected - 1.0 && count_held <= expected + 1.0;
            report("count_value", count_ok,
                   $sformatf("COUNT %0d against %.3f from FOUT at %.3f Hz over %0d edges, window %0d",
                             count_held, expected, frequency, edges, span));

            report("count_final", valid_seen && count_sampled && !count_moved && !count_early,
                   $sformatf("COUNT moved after VALID %0b, COUNT nonzero before VALID %0b",
                             count_moved, count_early));

            if (window_moved)
                report("window_change_deferred", length_ok && count_ok,
                       $sformatf("WINDOW moved from %0d during the conversion", span));

            if (previous_cut)
                report("new_conversion_after_cut", valid_seen && count_ok,
                       $sformatf("VALID %0b after a cut conversion", valid_seen));

            if (have_previous[span])
                report("count_monotonic",
                       !(frequency > previous_frequency[span] && count_held < previous_count[span])
                       && !(frequency < previous_frequency[span] && count_held > previous_count[span]),
                       $sformatf("COUNT %0d at %.3f Hz after %0d at %.3f Hz", count_held, frequency,
                                 previous_count[span], previous_frequency[span]));
            have_previous[span] = 1'b1;
            previous_frequency[span] = frequency;
            previous_count[span] = count_held;

            $display("conversion %0d window %0d count %0d frequency_hz %.3f", conversion, span,
                     count_held, frequency);
            previous_cut = 1'b0;
        end else if (cycle <= needed - SLACK_CYCLES) begin
            report("cut_window_no_valid", !valid_seen && !count_early,
                   $sformatf("EN fell %0d cycles after the window opened, VALID %0b", cycle - open_cycle,
                             valid_seen));
            $display("conversion %0d window %0d cut", conversion, span);
            previous_cut = 1'b1;
        end else begin
            report("en_fall_clear_of_window_end", 1'b0,
                   $sformatf("EN fell %0d cycles after enable, %0d are needed", cycle, needed));
        end
    endtask

    // outputs with EN low
    bit watching = 1'b0;
    bit stopping = 1'b0;
    int clear_faults;
    int late_edges;

    always @(negedge clk)
        if (watching && (count !== 16'd0 || valid !== 1'b0 || run !== 1'b0)) clear_faults++;

    always @(posedge fout)
        if (stopping) late_edges++;

    // The first watch starts at time zero, where EN may start low with no edge.
    bit watch_started = 1'b0;

    always @(negedge en) watch_en_low();

    initial begin
        #1;
        if (!watch_started && en !== 1'b1) watch_en_low();
    end

    task automatic watch_en_low;
        watch_started = 1'b1;
        clear_faults = 0;
        late_edges = 0;
        #(CLEAR_NS);
        watching = 1'b1;
        if (count !== 16'd0 || valid !== 1'b0 || run !== 1'b0) clear_faults++;
        #(STOP_NS - CLEAR_NS);
        stopping = 1'b1;
        #(WATCH_NS - STOP_NS);
        watching = 1'b0;
        stopping = 1'b0;
        report("en_low_clears", en === 1'b0 && clear_faults == 0,
               $sformatf("%0d samples with COUNT, VALID or run set while EN was low", clear_faults));
        report("en_low_stops_fout", en === 1'b0 && late_edges == 0 && fout === 1'b0,
               $sformatf("%0d FOUT edges while EN was low, FOUT %b", late_edges, fout));
    endtask

endmodule


// Controller and checker as one image, because a second Icarus instance in the same ngspice process stops
// with "This VVP simulation has already run and can not be reused".
module lobira_logic_top (
    input  logic        clk,
    input  logic        en,
    input  logic        ready,
    input  logic        fout,
    input  logic [1:0]  window,
    output logic [15:0] count,
    output logic        valid,
    output logic        run
);

    lobira_controller controller (.*);

    lobira_logic_checker monitor (.*);

endmodule
