`timescale 1ns/1ps

// Self-checking testbench of the conversion controller
module controller_tb;

    localparam real CLK_PERIOD = 1000.0;
    localparam real RING_DELAY = 300.0;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic ready = 1'bx;
    logic ref_ready = 1'b0;
    logic fout = 1'b0;
    logic [1:0] window = 2'd0;
    logic [1:0] mode = 2'd0;
    logic [1:0] sel = 2'd0;
    logic [15:0] count;
    logic valid;
    logic run;
    logic sleep;
    logic [1:0] sel_sampled;

    lobira_controller dut (
        .clk(clk), .en(en), .ready(ready), .ref_ready(ref_ready), .fout(fout), .window(window), .mode(mode),
        .sel(sel), .count(count), .valid(valid), .run(run), .sleep(sleep), .sel_sampled(sel_sampled)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // ring model
    // The ring is parked low while run is low and gives its first rising edge ring_delay after run rises.
    // A stopped ring holds FOUT at stopped_level.
    real fout_period = 20000.0;
    real ring_delay = RING_DELAY;
    bit stopped = 1'b0;
    logic stopped_level = 1'b0;

    always @(posedge run) begin : ring
        if (stopped) begin
            fout = stopped_level;
        end else begin
            #(ring_delay);
            forever begin
                fout = 1'b1;
                #(fout_period / 2);
                fout = 1'b0;
                #(fout_period / 2);
            end
        end
    end

    always @(negedge run) begin
        disable ring;
        fout = 1'b0;
    end

    // edge bookkeeping
    int cycle = 0;
    int start_cycle;
    int ready_cycle;
    int run_first_rise;
    int run_fall;
    int run_restart;
    int valid_rise;
    int count_leaks = 0;
    int sleep_leaks = 0;
    int unknown_outputs = 0;

    always @(posedge clk) cycle = cycle + 1;

    always @(run)
        if (run === 1'b1 && run_first_rise < 0) run_first_rise = cycle - start_cycle;
        else if (run === 1'b1 && run_restart < 0) run_restart = cycle - start_cycle;
        else if (run === 1'b0 && run_first_rise >= 0 && run_fall < 0) run_fall = cycle - start_cycle;

    always @(posedge valid) valid_rise = cycle - start_cycle;

    always @(negedge clk) begin
        if (^{count, valid, run, sleep, sel_sampled} === 1'bx) unknown_outputs++;
        if (valid !== 1'b1 && count !== 16'd0) count_leaks++;
        if (valid !== 1'b1 && sleep !== 1'b0) sleep_leaks++;
    end

    // checks
    int passed = 0;
    int failed = 0;

    real reciprocal_periods [2] = '{10000.0, 25000.0};

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic int window_cycles(input logic [1:0] code);
        return 1 << (10 + 2 * code);
    endfunction

    // Edges at RING_DELAY + k * period after the restart that fall inside the window.
    function automatic int expected_count(input logic [1:0] code, input real period);
        return $rtoi((window_cycles(code) * CLK_PERIOD - RING_DELAY) / period) + 1;
    endfunction

    // Reciprocal count: the (P+1)-th edge comes ring_delay + P periods after the restart and is sampled on
    // the next CLK edge, so cycles is that edge's index, and COUNT = floor(2K / (2 * cycles - 1)).
    function automatic longint reciprocal_constant(input logic [1:0] code);
        return (longint'(1) << (5 + 2 * code)) * 1000000 + 106000;
    endfunction

    function automatic int reciprocal_cycles(input logic [1:0] code, input real period, input real delay);
        return $rtoi((delay + (1 << (5 + 2 * code)) * period) / CLK_PERIOD) + 1;
    endfunction

    function automatic int reciprocal_count(input logic [1:0] code, input real period, input real delay);
        longint quotient;
        quotient = reciprocal_constant(code) / (2 * reciprocal_cycles(code, period, delay) - 1);
        return quotient > 65535 ? 65535 : int'(quotient);
    endfunction

    task automatic start_conversion(input logic [1:0] code, input real period);
        fout_period = period;
        window = code;
        run_first_rise = -1;
        run_fall = -1;
        run_restart = -1;
        valid_rise = -1;
        @(negedge clk);
        #130;
        ready = 1'b1;
        ready_cycle = cycle;
        #123;
        en = 1'b1;
        start_cycle = cycle;
    endtask

    task automatic wait_valid(input int limit);
        for (int i = 0; i < limit && valid !== 1'b1; i++) @(posedge clk);
        #1;
    endtask

    task automatic stop_conversion;
        @(negedge clk);
        #77;
        en = 1'b0;
        #1;
        check("en low clears", count === 16'd0 && valid === 1'b0 && run === 1'b0 && sleep === 1'b0
              && sel_sampled === 2'b00,
              $sformatf("count %0d valid %b run %b sleep %b sel_sampled %b", count, valid, run, sleep, sel_sampled));
        ready = 1'b0;
        ref_ready = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    // Reset release is the second CLK edge after en rises, the blank ends 128 edges later, run stays low
    // for two cycles and the window closes two cycles after its last counted cycle.
    task automatic check_sequence(input logic [1:0] code);
        int release_edge = 2;
        int restart_edge = release_edge + 128 + 2;
        check("run on after release", run_first_rise == release_edge + 1,
              $sformatf("run rose at edge %0d", run_first_rise));
        check("blank of 128 cycles", run_fall == release_edge + 128,
              $sformatf("run fell at edge %0d", run_fall));
        check("run restart after two cycles", run_restart == restart_edge,
              $sformatf("run rose again at edge %0d", run_restart));
        check("valid at window end", valid_rise == restart_edge + window_cycles(code) + 2,
              $sformatf("valid rose at edge %0d for window %0d", valid_rise, code));
        check("valid after blank", valid_rise - (ready_cycle - start_cycle) > 128,
              $sformatf("valid %0d edges after ready", valid_rise - (ready_cycle - start_cycle)));
    endtask

    initial begin
        int held;

        // reset with en and ready low
        #10;
        en = 1'b0;
        ready = 1'b0;
        #1;
        check("outputs known in reset", ^{count, valid, run} !== 1'bx,
              $sformatf("count %h valid %b run %b", count, valid, run));
        check("outputs low in reset", count === 16'd0 && valid === 1'b0 && run === 1'b0,
              $sformatf("count %h valid %b run %b", count, valid, run));
        repeat (5) @(posedge clk);

        // window 0 at 50 kHz, window changed after release
        start_conversion(2'd0, 20000.0);
        repeat (4) @(posedge clk);
        window = 2'd3;
        wait_valid(2000);
        check_sequence(2'd0);
        check("count at 50 kHz", count == expected_count(2'd0, 20000.0) && count >= 51 && count <= 52,
              $sformatf("count %0d, expected %0d", count, expected_count(2'd0, 20000.0)));

        // count and valid hold, run stays on
        held = count;
        repeat (300) @(posedge clk);
        #1;
        check("count holds", count == held && valid === 1'b1, $sformatf("count %0d valid %b", count, valid));
        check("run stays on after window", run === 1'b1, "run fell after the window");
        stop_conversion();

        // window 2 at 50 kHz
        start_conversion(2'd2, 20000.0);
        wait_valid(20000);
        check_sequence(2'd2);
        check("count over window 2", count == expected_count(2'd2, 20000.0),
              $sformatf("count %0d, expected %0d", count, expected_count(2'd2, 20000.0)));
        stop_conversion();

        // window 3 with FOUT at 2.2 CLK periods
        start_conversion(2'd3, 2200.0);
        wait_valid(70000);
        check_sequence(2'd3);
        check("count over window 3", count == expected_count(2'd3, 2200.0),
              $sformatf("count %0d, expected %0d", count, expected_count(2'd3, 2200.0)));
        stop_conversion();

        // saturation
        // FOUT cannot pass the synchroniser faster than one edge in two cycles, so no window can reach
        // 65535 from zero. The tally is preset near full inside the window to reach the limit.
        start_conversion(2'd1, 2200.0);
        wait (run_restart >= 0);
        repeat (100) @(posedge clk);
        @(negedge clk);
        force dut.tally = 16'hfff0;
        @(negedge clk);
        release dut.tally;
        wait_valid(5000);
        check_sequence(2'd1);
        check("count saturates", count === 16'hffff, $sformatf("count %0d", count));
        stop_conversion();

        // ready low resets like en low
        start_conversion(2'd0, 20000.0);
        wait_valid(2000);
        @(negedge clk);
        ready = 1'b0;
        #1;
        check("ready low clears", count === 16'd0 && valid === 1'b0 && run === 1'b0,
              $sformatf("count %0d valid %b run %b", count, valid, run));
        en = 1'b0;
        repeat (3) @(posedge clk);

        // en dropped during the window
        start_conversion(2'd0, 20000.0);
        repeat (600) @(posedge clk);
        stop_conversion();
        check("no valid from a cut window", valid_rise < 0, $sformatf("valid rose at edge %0d", valid_rise));

        // reciprocal count at 50 kHz, window 0, with the ring's first edge at 0.106 of a period
        // The edge comes at 642.12 cycles, so cycles is 643 and COUNT 32,106,000 / 1285 = 24985.
        mode = 2'b01;
        ring_delay = 2120.0;
        start_conversion(2'd0, 20000.0);
        repeat (4) @(posedge clk);
        mode = 2'b00;
        wait_valid(2000);
        check("reciprocal count at 50 kHz", count == 24985 && reciprocal_count(2'd0, 20000.0, 2120.0) == 24985,
              $sformatf("count %0d", count));
        check("reciprocal valid after divider", valid_rise == 2 + 128 + 2 + 643 + 2 + 16,
              $sformatf("valid rose at edge %0d", valid_rise));
        check("no sleep in mode 01", sleep === 1'b0, $sformatf("sleep %b", sleep));
        stop_conversion();

        // reciprocal count at 100 kHz and 40 kHz, in every window
        for (int code = 0; code < 4; code++) begin
            foreach (reciprocal_periods[i]) begin
                mode = 2'b01;
                ring_delay = 0.106 * reciprocal_periods[i];
                start_conversion(code[1:0], reciprocal_periods[i]);
                wait_valid(300000);
                check("reciprocal count", count == reciprocal_count(code[1:0], reciprocal_periods[i], ring_delay),
                      $sformatf("window %0d, period %.0f ns: count %0d, expected %0d", code,
                                reciprocal_periods[i], count,
                                reciprocal_count(code[1:0], reciprocal_periods[i], ring_delay)));
                stop_conversion();
            end
        end

        // reciprocal saturation at 166 kHz
        mode = 2'b01;
        ring_delay = 636.0;
        start_conversion(2'd0, 6000.0);
        wait_valid(2000);
        check("reciprocal count saturates", count === 16'hffff, $sformatf("count %0d", count));
        stop_conversion();

        // timeout with FOUT held low and held high
        for (int code = 0; code < 4; code++) begin
            for (int level = 0; level < 2; level++) begin
                mode = 2'b01;
                stopped = 1'b1;
                stopped_level = level[0];
                start_conversion(code[1:0], 20000.0);
                wait_valid(300000);
                check("timeout", valid === 1'b1 && count === 16'd0
                      && valid_rise == 2 + 128 + 2 + (1 << (12 + 2 * code)),
                      $sformatf("window %0d, FOUT held %0d: valid %b at edge %0d, count %0d", code, level,
                                valid, valid_rise, count));
                stop_conversion();
                stopped = 1'b0;
            end
        end

        // FOUT through the timeout, 7.0 to 8.6 kHz in window 0
        begin
            int previous;
            bit rising;
            real period;
            previous = -1;
            rising = 1'b1;
            for (int step = 0; step <= 8; step++) begin
                period = 1.0e9 / (7000.0 + 200.0 * step);
                mode = 2'b01;
                ring_delay = 0.106 * period;
                start_conversion(2'd0, period);
                wait_valid(6000);
                if (int'(count) < previous) rising = 1'b0;
                check("count across the timeout", valid === 1'b1
                      && (step < 5 ? count === 16'd0 : count == reciprocal_count(2'd0, period, ring_delay)),
                      $sformatf("%.0f Hz: count %0d", 7000.0 + 200.0 * step, count));
                previous = count;
                stop_conversion();
            end
            check("count never falls across the timeout", rising, "count fell");
        end

        // sleep after VALID: ready falls and COUNT holds until EN falls
        mode = 2'b10;
        ring_delay = RING_DELAY;
        start_conversion(2'd0, 20000.0);
        repeat (4) @(posedge clk);
        mode = 2'b00;
        wait_valid(2000);
        check("sleep at valid", sleep === 1'b1 && count == expected_count(2'd0, 20000.0),
              $sformatf("sleep %b count %0d", sleep, count));
        held = count;
        repeat (5) @(posedge clk);
        #130;
        ready = 1'b0;
        repeat (50) @(posedge clk);
        #1;
        check("count holds in sleep", count == held && valid === 1'b1 && sleep === 1'b1,
              $sformatf("count %0d valid %b sleep %b", count, valid, sleep));
        stop_conversion();

        // mode 11: reciprocal with sleep, then mode 00 from the next conversion
        mode = 2'b11;
        ring_delay = 2120.0;
        start_conversion(2'd0, 20000.0);
        repeat (4) @(posedge clk);
        mode = 2'b00;
        wait_valid(2000);
        check("reciprocal with sleep", count == 24985 && sleep === 1'b1, $sformatf("count %0d sleep %b", count, sleep));
        stop_conversion();
        start_conversion(2'd0, 20000.0);
        wait_valid(2000);
        check("gate count after a mode change", count == expected_count(2'd0, 20000.0) && sleep === 1'b0,
              $sformatf("count %0d sleep %b", count, sleep));
        stop_conversion();

        // ready low before VALID still resets in mode 10
        mode = 2'b10;
        start_conversion(2'd0, 20000.0);
        repeat (600) @(posedge clk);
        @(negedge clk);
        ready = 1'b0;
        #1;
        check("ready low resets before valid", count === 16'd0 && valid === 1'b0 && run === 1'b0 && sleep === 1'b0,
              $sformatf("count %0d valid %b run %b sleep %b", count, valid, run, sleep));
        en = 1'b0;
        mode = 2'b00;
        repeat (3) @(posedge clk);

        check("count zero while valid low", count_leaks == 0, $sformatf("%0d cycles", count_leaks));
        check("sleep low while valid low", sleep_leaks == 0, $sformatf("%0d cycles", sleep_leaks));
        // SEL 11 converts VIN as 00 does, and ref_ready is ignored
        sel = 2'b11;
        start_conversion(2'd0, 20000.0);
        repeat (4) @(posedge clk);
        #1;
        check("sel 11 samples as 00", sel_sampled === 2'b00, $sformatf("sel_sampled %b", sel_sampled));
        wait_valid(2000);
        check_sequence(2'd0);
        check("count with sel 11", count == expected_count(2'd0, 20000.0), $sformatf("count %0d", count));
        stop_conversion();

        // SEL 10: the blank waits for ref_ready, and SEL moved in the wait is not taken
        begin
            int ready_edge;
            sel = 2'b10;
            start_conversion(2'd0, 20000.0);
            repeat (4) @(posedge clk);
            #1;
            check("sel 10 sampled", sel_sampled === 2'b10, $sformatf("sel_sampled %b", sel_sampled));
            sel = 2'b01;
            repeat (200) @(posedge clk);
            #1;
            check("blank held without ref_ready", run === 1'b1 && run_fall < 0 && sel_sampled === 2'b10,
                  $sformatf("run %b fell at edge %0d, sel_sampled %b", run, run_fall, sel_sampled));
            @(negedge clk);
            #130;
            ref_ready = 1'b1;
            ready_edge = cycle - start_cycle + 1;

            // ready is seen at ready_edge and leaves its synchroniser at the next edge, which stands for release
            wait_valid(2000);
            check("blank of 128 cycles after ref_ready", run_fall == ready_edge + 1 + 128,
                  $sformatf("ref_ready seen at edge %0d, run fell at edge %0d", ready_edge, run_fall));
            check("restart after ref_ready", run_restart == ready_edge + 1 + 128 + 2,
                  $sformatf("run rose again at edge %0d", run_restart));
            check("valid after ref_ready", valid_rise == run_restart + window_cycles(2'd0) + 2,
                  $sformatf("valid rose at edge %0d", valid_rise));
            check("count of a reference", count == expected_count(2'd0, 20000.0) && sel_sampled === 2'b10,
                  $sformatf("count %0d sel_sampled %b", count, sel_sampled));

            // ref_ready falling after VALID resets nothing
            @(negedge clk);
            ref_ready = 1'b0;
            held = count;
            repeat (20) @(posedge clk);
            #1;
            check("ref_ready low keeps valid", valid === 1'b1 && count == held && sel_sampled === 2'b10,
                  $sformatf("valid %b count %0d sel_sampled %b", valid, count, sel_sampled));
            stop_conversion();
        end

        // SEL 01 with a reference that never starts: no VALID, the reference stays selected
        sel = 2'b01;
        start_conversion(2'd0, 20000.0);
        repeat (6000) @(posedge clk);
        #1;
        check("no valid without ref_ready", valid === 1'b0 && count === 16'd0 && run === 1'b1 && run_fall < 0
              && sel_sampled === 2'b01,
              $sformatf("valid %b count %0d run %b sel_sampled %b", valid, count, run, sel_sampled));
        stop_conversion();
        sel = 2'b00;

        check("outputs never unknown", unknown_outputs == 0, $sformatf("%0d cycles", unknown_outputs));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
