`timescale 1ns/1ps

// Controller and checker in Icarus alone with a bench ring, for FOUT that the channel model cannot reach
module lobira_logic_ring;

    localparam real CLK_PERIOD = 1000.0;

    // The ring's first rise comes this fraction of a period after run, as on the extracted ring at tt.
    localparam real FIRST_EDGE = 0.106;

    // reference start-up and fall of ready after the enable gate, EN high after VALID, EN low between
    localparam real READY_NS = 5000.0;
    localparam real HOLD_NS = 40000.0;
    localparam real IDLE_NS = 100000.0;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic ready = 1'b0;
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

    lobira_logic_top top (.*);

    always #(CLK_PERIOD / 2) clk = ~clk;

    // The channel's enable is EN and not sleep, and ready follows it.
    logic gate;
    assign gate = en & ~sleep;

    always @(gate) ready <= #(READY_NS) gate;

    // ring
    // A period of 0 holds FOUT at the given level for the whole conversion, as a stopped ring would.
    real period = 20000.0;
    bit held = 1'b0;
    logic held_level = 1'b0;

    always @(posedge run) begin : ring
        if (!held) begin
            #(FIRST_EDGE * period);
            forever begin
                fout = 1'b1;
                #(period / 2);
                fout = 1'b0;
                #(period / 2);
            end
        end
    end

    always @(negedge run or negedge gate) begin
        disable ring;
        if (!held) fout = 1'b0;
    end

    // plan, one line a conversion: MODE, WINDOW, FOUT in Hz (0 for held) and the held level
    initial begin
        string plan;
        int file;
        int fields;
        int plan_mode;
        int plan_window;
        real frequency;
        int level;
        int limit;

        if (!$value$plusargs("plan=%s", plan)) $fatal(1, "no +plan=FILE");
        file = $fopen(plan, "r");
        if (file == 0) $fatal(1, "cannot open %s", plan);

        #(IDLE_NS + 250.0);
        forever begin
            fields = $fscanf(file, "%d %d %f %d\n", plan_mode, plan_window, frequency, level);
            if (fields != 4) break;

            mode = plan_mode[1:0];
            window = plan_window[1:0];
            held = frequency == 0.0;
            held_level = level[0];
            if (!held) period = 1.0e9 / frequency;
            if (held) fout = held_level;

            en = 1'b1;
            limit = 2 + 128 + 2 + (1 << (12 + 2 * plan_window)) + 64;
            for (int i = 0; i < limit && valid !== 1'b1; i++) @(posedge clk);
            #(HOLD_NS + 250.0);
            en = 1'b0;
            fout = 1'b0;
            #(IDLE_NS);
        end
        if (fields != -1) $fatal(1, "plan line not understood");
        $display("ring_plan_done");
        $finish;
    end

endmodule
