`timescale 1ns/1ps

// Self-checking testbench of the conversion controller
module controller_tb;

    localparam real CLK_PERIOD = 1000.0;
    localparam real RING_DELAY = 300.0;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic ready = 1'bx;
    logic fout = 1'b0;
    logic [1:0] window = 2'd0;
    logic [15:0] count;
    logic valid;
    logic run;

    lobira_controller dut (
        .clk(clk), .en(en), .ready(ready), .fout(fout), .window(window),
        .count(count), .valid(valid), .run(run)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // ring model
    // The ring is parked low while run is low and gives its first rising edge RING_DELAY after run rises.
    real fout_period = 20000.0;

    always @(posedge run) begin : ring
        #(RING_DELAY);
        forever begin
            fout = 1'b1;
            #(fout_period / 2);
            fout = 1'b0;
            #(fout_period / 2);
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
    int unknown_outputs = 0;

    always @(posedge clk) cycle = cycle + 1;

    always @(run)
        if (run === 1'b1 && run_first_rise < 0) run_first_rise = cycle - start_cycle;
        else if (run === 1'b1 && run_restart < 0) run_restart = cycle - start_cycle;
        else if (run === 1'b0 && run_first_rise >= 0 && run_fall < 0) run_fall = cycle - start_cycle;

    always @(posedge valid) valid_rise = cycle - start_cycle;

    always @(negedge clk) begin
        if (^{count, valid, run} === 1'bx) unknown_outputs++;
        if (valid !== 1'b1 && count !== 16'd0) count_leaks++;
    end

    // checks
    int passed = 0;
    int failed = 0;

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
        check("en low clears", count === 16'd0 && valid === 1'b0 && run === 1'b0,
              $sformatf("count %0d valid %b run %b", count, valid, run));
        ready = 1'b0;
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

        check("count zero while valid low", count_leaks == 0, $sformatf("%0d cycles", count_leaks));
        check("outputs never unknown", unknown_outputs == 0, $sformatf("%0d cycles", unknown_outputs));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
