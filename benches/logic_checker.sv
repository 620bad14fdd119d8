`timescale 1ns/1ps

// Checker of the conversion controller, co-simulated in the same Icarus image as the controller. It follows
// each conversion from EN and ready rising to EN falling, measures FOUT's period after the restart and
// prints one line a check ("check NAME CONVERSION pass|fail DETAIL"). It knows the controller's rules but
// nothing of the stimulus, so a conversion is cut or complete only by how long EN stayed high.
module lobira_logic_checker (
    input logic        clk,
    input logic        en,
    input logic        ready,
    input logic        ref_ready,
    input logic        fout,
    input logic [1:0]  window,
    input logic [1:0]  mode,
    input logic [1:0]  sel,
    input logic [15:0] count,
    input logic        valid,
    input logic        run,
    input logic        sleep,
    input logic [1:0]  sel_sampled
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

    // reciprocal count
    localparam int DIVIDER_CYCLES = 16;
    localparam int SYNC_CYCLES = 2;

    // A conversion starts when EN and ready are both high. After VALID in a sleep mode ready falls and the
    // conversion goes on until EN falls.
    logic enabled;
    logic active;
    assign enabled = en === 1'b1 && ready === 1'b1;
    assign active = en === 1'b1 && (ready === 1'b1 || sleep === 1'b1);

    // reporting
    int conversion = 0;

    task automatic report(input string name, input bit ok, input string detail);
        $display("check %s %0d %s %s", name, conversion, ok ? "pass" : "fail", detail);
    endtask

    function automatic int window_cycles(input logic [1:0] code);
        return 1 << (10 + 2 * code);
    endfunction

    function automatic int timed_periods(input logic [1:0] code);
        return 1 << (5 + 2 * code);
    endfunction

    function automatic int timeout_cycles(input logic [1:0] code);
        return 1 << (12 + 2 * code);
    endfunction

    // conversion state
    int cycle;
    logic [1:0] span;
    logic [1:0] kind;
    logic [1:0] choice;
    logic [1:0] source;
    bit span_known;
    bit window_moved;
    bit mode_moved;
    bit sel_moved;
    bit source_moved;
    int ref_ready_cycle;
    int run_rises;
    int open_cycle;
    real open_time;
    int rises;
    real timed_first;
    real timed_last;
    bit sleep_seen;
    int sleep_cycle;
    bit sleep_early;
    bit ready_fell_asleep;
    bit valid_dropped;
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

    // previous conversions, one slot for each window and count
    bit previous_cut = 1'b0;
    bit have_previous [8];
    real previous_frequency [8];
    int previous_count [8];

    initial
        for (int i = 0; i < 8; i++) have_previous[i] = 1'b0;

    always @(posedge enabled) begin
        conversion++;
        cycle = 0;
        span_known = 1'b0;
        window_moved = 1'b0;
        sel_moved = 1'b0;
        source_moved = 1'b0;
        ref_ready_cycle = -1;
        run_rises = 0;
        open_cycle = -1;
        valid_seen = 1'b0;
        valid_cycle = -1;
        count_sampled = 1'b0;
        count_moved = 1'b0;
        count_early = 1'b0;
        counting_edges = 1'b0;
        edges = 0;
        mode_moved = 1'b0;
        rises = 0;
        sleep_seen = 1'b0;
        sleep_cycle = -1;
        sleep_early = 1'b0;
        ready_fell_asleep = 1'b0;
        valid_dropped = 1'b0;
    end

    // WINDOW, MODE and SEL are taken a few cycles after release, where the stimulus never moves them. SEL 11
    // selects VIN as 00 does, and sel_sampled must hold the selected input from then until EN falls.
    always @(posedge clk)
        if (active) begin
            cycle++;
            if (ref_ready === 1'b1 && ref_ready_cycle < 0) ref_ready_cycle = cycle;
            if (cycle == 4) begin
                span = window;
                kind = mode;
                choice = sel;
                source = sel === 2'b11 ? 2'b00 : sel;
                span_known = 1'b1;
            end else if (span_known) begin
                if (window !== span) window_moved = 1'b1;
                if (mode !== kind) mode_moved = 1'b1;
                if (sel !== choice) sel_moved = 1'b1;
            end
            if (span_known && sel_sampled !== source) source_moved = 1'b1;
        end

    always @(posedge run)
        if (active) begin
            run_rises++;
            if (run_rises == 2) begin
                open_cycle = cycle;
                open_time = $realtime;
                counting_edges = 1'b1;
            end
        end

    always @(posedge valid)
        if (active && !valid_seen) begin
            valid_seen = 1'b1;
            valid_cycle = cycle;
            counting_edges = 1'b0;
        end

    always @(posedge sleep)
        if (active) begin
            sleep_seen = 1'b1;
            sleep_cycle = cycle;
            if (valid !== 1'b1) sleep_early = 1'b1;
        end

    always @(negedge ready)
        if (en === 1'b1 && sleep === 1'b1) ready_fell_asleep = 1'b1;

    always @(negedge valid)
        if (en === 1'b1) valid_dropped = 1'b1;

    // FOUT period inside the window
    always @(posedge fout)
        if (counting_edges) begin
            if (edges == 0) first_edge = $realtime;
            last_edge = $realtime;
            edges++;
        end

    // The rises that a reciprocal count times are followed up to the (P+1)-th, whenever VALID comes.
    always @(posedge fout)
        if (active && open_cycle >= 0 && span_known && rises <= timed_periods(span)) begin
            rises++;
            if (rises == 1) timed_first = $realtime;
            if (rises == timed_periods(span) + 1) timed_last = $realtime;
        end

    // COUNT is read half a cycle after VALID rises and must not move after that
    always @(negedge clk)
        if (active) begin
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
        int slot;
        int delay;
        int timed_cycles;
        bit reciprocal;
        bit timed;
        real frequency;
        real expected;
        real tolerance;
        real span_cycles;
        bit count_ok;
        bit length_ok;
        bit sleep_ok;
        bit reference;
        int blank_start;
        string ending;

        reciprocal = kind[0] === 1'b1;
        timed = 1'b0;
        timed_cycles = 0;
        span_cycles = 0.0;
        if (span_known && rises >= timed_periods(span) + 1) begin
            span_cycles = (timed_last - open_time) / CLK_PERIOD_NS;
            timed_cycles = $rtoi(span_cycles) + 1;
            timed = 1'b1;
        end

        // A reciprocal conversion ends 16 cycles after the synchroniser passes the (P+1)-th rise, or at
        // the timeout.
        if (!span_known) length = 0;
        else if (!reciprocal) length = window_cycles(span) + SYNC_CYCLES;
        else if (timed && timed_cycles < timeout_cycles(span)) length = timed_cycles + SYNC_CYCLES + DIVIDER_CYCLES;
        else length = timeout_cycles(span);

        // A reference holds the blank until ref_ready has passed its synchroniser. The controller sees
        // ref_ready at the same edge as we do and passes it on at the next, which then stands for the release.
        reference = span_known && (source === 2'b01 || source === 2'b10);
        blank_start = reference ? ref_ready_cycle + SYNC_CYCLES - 1 : 2;
        needed = blank_start + BLANK_CYCLES + 2 + length;

        if (!span_known) begin
            report("window_sampled", 1'b0, "EN fell before WINDOW was sampled");
        end else if (reference && ref_ready_cycle < 0) begin
            report("no_valid_without_ref_ready", !valid_seen && !count_early && !source_moved && !sleep_seen,
                   $sformatf("SEL %0d, %0d cycles enabled, VALID %0b, COUNT early %0b, sel_sampled moved %0b, sleep %0b",
                             source, cycle, valid_seen, count_early, source_moved, sleep_seen));
            $display("conversion %0d window %0d mode %0d sel %0d without ref_ready", conversion, span, kind, source);
            previous_cut = 1'b0;
        end else if (valid_seen || cycle >= needed + SLACK_CYCLES) begin
            report("valid_raised", valid_seen, $sformatf("window %0d mode %0d, %0d cycles enabled", span, kind,
                                                         cycle));

            report("valid_after_blank", valid_seen && valid_cycle - 2 > BLANK_CYCLES,
                   $sformatf("VALID at cycle %0d, release at cycle 2", valid_cycle));

            report("blank_before_window", open_cycle >= 0 && open_cycle - 2 >= BLANK_CYCLES,
                   $sformatf("window opened at cycle %0d", open_cycle));

            report("sel_held", !source_moved,
                   $sformatf("SEL %0d at release, sel_sampled left %0d before EN fell %0b", choice, source,
                             source_moved));

            if (reference)
                report("blank_after_ref_ready", open_cycle == blank_start + BLANK_CYCLES + 2
                       && valid_seen && valid_cycle > open_cycle,
                       $sformatf("ref_ready at cycle %0d, window opened at cycle %0d, VALID at cycle %0d",
                                 ref_ready_cycle, open_cycle, valid_cycle));
            else
                report("no_reference_wait", open_cycle == 2 + BLANK_CYCLES + 2,
                       $sformatf("SEL %0d, ref_ready at cycle %0d, window opened at cycle %0d", choice,
                                 ref_ready_cycle, open_cycle));

            delay = valid_cycle - open_cycle;
            if (!reciprocal) begin
                length_ok = valid_seen && open_cycle >= 0 && delay >= window_cycles(span)
                            && delay <= window_cycles(span) + 3;
                report("window_length", length_ok,
                       $sformatf("VALID %0d cycles after the window opened, window %0d is %0d cycles",
                                 delay, span, window_cycles(span)));
            end else begin
                // The rise may fall on either side of a CLK edge, so one cycle either way is allowed.
                length_ok = valid_seen && open_cycle >= 0 && delay >= length - 1 && delay <= length + 1;
                ending = "timeout";
                if (timed && timed_cycles < timeout_cycles(span)) ending = "timed span";
                report("valid_delay", length_ok,
                       $sformatf("VALID %0d cycles after the restart, %0d expected at the %s", delay, length,
                                 ending));
            end

            if (reciprocal && timed) frequency = timed_periods(span) / ((timed_last - timed_first) * 1e-9);
            else if (edges >= 3) frequency = (edges - 1) / ((last_edge - first_edge) * 1e-9);
            else frequency = 0.0;

            // COUNT within one step of the quotient and one count of the floor
            if (!reciprocal) begin
                expected = edges >= 3 ? frequency * window_cycles(span) * CLK_PERIOD_NS * 1e-9 : -1.0;
                tolerance = 1.0;
            end else if (timed && timed_cycles < timeout_cycles(span) - 3) begin
                expected = frequency / 2.0;
                tolerance = expected / span_cycles + 1.0;
                if (expected - tolerance > 65535.0) begin
                    expected = 65535.0;
                    tolerance = 0.0;
                end
            end else if (!timed || timed_cycles > timeout_cycles(span) + 3) begin
                expected = 0.0;
                tolerance = 0.0;
            end else begin
                expected = -1.0;
                tolerance = 0.0;
                report("rise_clear_of_timeout", 1'b0,
                       $sformatf("the (P+1)-th rise came %0d cycles after the restart, the timeout is %0d",
                                 timed_cycles, timeout_cycles(span)));
            end
            count_ok = valid_seen && count_sampled && expected >= 0.0
                       && count_held >= expected - tolerance && count_held <= expected + tolerance;
            report("count_value", count_ok,
                   $sformatf("COUNT %0d against %.3f within %.3f from FOUT at %.3f Hz over %0d edges, window %0d mode %0d",
                             count_held, expected, tolerance, frequency, edges, span, kind));

            report("count_final", valid_seen && count_sampled && !count_moved && !count_early,
                   $sformatf("COUNT moved after VALID %0b, COUNT nonzero before VALID %0b",
                             count_moved, count_early));

            if (kind[1] === 1'b1) begin
                sleep_ok = sleep_seen && sleep_cycle == valid_cycle && !sleep_early;
                report("sleep_raised", sleep_ok,
                       $sformatf("sleep rose %0b at cycle %0d, VALID at cycle %0d", sleep_seen, sleep_cycle,
                                 valid_cycle));
                report("sleep_hold", ready_fell_asleep && !count_moved && !valid_dropped && count_sampled,
                       $sformatf("ready fell in sleep %0b, COUNT moved %0b, VALID dropped %0b", ready_fell_asleep,
                                 count_moved, valid_dropped));
                sleep_ok = sleep_ok && ready_fell_asleep && !count_moved && !valid_dropped;
            end else begin
                sleep_ok = !sleep_seen;
                report("sleep_low", sleep_ok, $sformatf("sleep rose %0b in mode %0d", sleep_seen, kind));
            end

            if (window_moved)
                report("window_change_deferred", length_ok && count_ok,
                       $sformatf("WINDOW moved from %0d during the conversion", span));

            if (mode_moved)
                report("mode_change_deferred", length_ok && count_ok && sleep_ok,
                       $sformatf("MODE moved from %0d during the conversion", kind));

            if (sel_moved)
                report("sel_change_deferred", length_ok && count_ok && !source_moved,
                       $sformatf("SEL moved from %0d during the conversion", choice));

            if (previous_cut)
                report("new_conversion_after_cut", valid_seen && count_ok,
                       $sformatf("VALID %0b after a cut conversion", valid_seen));

            slot = span + 4 * reciprocal;
            if (have_previous[slot])
                report("count_monotonic",
                       !(frequency > previous_frequency[slot] && count_held < previous_count[slot])
                       && !(frequency < previous_frequency[slot] && count_held > previous_count[slot]),
                       $sformatf("COUNT %0d at %.3f Hz after %0d at %.3f Hz", count_held, frequency,
                                 previous_count[slot], previous_frequency[slot]));
            have_previous[slot] = 1'b1;
            previous_frequency[slot] = frequency;
            previous_count[slot] = count_held;

            $display("conversion %0d window %0d mode %0d sel %0d count %0d frequency_hz %.3f", conversion, span,
                     kind, source, count_held, frequency);
            previous_cut = 1'b0;
        end else if (cycle <= needed - SLACK_CYCLES) begin
            report("cut_window_no_valid", !valid_seen && !count_early,
                   $sformatf("EN fell %0d cycles after the window opened, VALID %0b", cycle - open_cycle,
                             valid_seen));
            $display("conversion %0d window %0d mode %0d sel %0d cut", conversion, span, kind, source);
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

    function automatic bit cleared;
        return count === 16'd0 && valid === 1'b0 && run === 1'b0 && sleep === 1'b0 && sel_sampled === 2'b00;
    endfunction

    always @(negedge clk)
        if (watching && !cleared()) clear_faults++;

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
        if (!cleared()) clear_faults++;
        #(STOP_NS - CLEAR_NS);
        stopping = 1'b1;
        #(WATCH_NS - STOP_NS);
        watching = 1'b0;
        stopping = 1'b0;
        report("en_low_clears", en === 1'b0 && clear_faults == 0,
               $sformatf("%0d samples with COUNT, VALID, run, sleep or sel_sampled set while EN was low",
                         clear_faults));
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

    lobira_controller controller (.*);

    lobira_logic_checker monitor (.*);

endmodule
