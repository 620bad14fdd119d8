`timescale 1ns/1ps

// Known answers for the logic checker: the controller and its checker in Icarus with a ring of fixed period
module logic_checker_tb;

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

    always #500 clk = ~clk;

    // +period=NS sets the ring period, +offset=N adds N to COUNT once VALID is high, +scale=N multiplies it,
    // +mode=N sets MODE, and +invert=1 starts the ring high, so its first rise comes half a period late.
    real period = 20000.0;
    int offset = 0;
    int scale = 1;
    int invert = 0;
    int plan_mode = 0;
    logic [15:0] wrong;

    // first rise 0.106 of a period after run, as on the extracted ring
    always @(posedge run) begin : ring
        if (invert != 0) begin
            fout = 1'b1;
            #(0.106 * period + period / 2);
        end else begin
            #(0.106 * period);
        end
        forever begin
            fout = 1'b1;
            #(period / 2);
            fout = 1'b0;
            #(period / 2);
        end
    end

    always @(negedge run) begin
        disable ring;
        fout = 1'b0;
    end

    // channel gate: ready falls 5 us after sleep rises
    always @(posedge sleep) begin
        #5000;
        ready = 1'b0;
    end

    initial begin
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("offset=%d", offset));
        void'($value$plusargs("scale=%d", scale));
        void'($value$plusargs("invert=%d", invert));
        void'($value$plusargs("mode=%d", plan_mode));
        mode = plan_mode[1:0];

        #100250;
        en = 1'b1;
        #5000;
        ready = 1'b1;
        wait (valid === 1'b1);
        #1;
        wrong = count * scale + offset;
        if (offset != 0 || scale != 1) force top.count = wrong;
        #40000;
        en = 1'b0;
        ready = 1'b0;
        release top.count;
        #60000;
        $finish;
    end

endmodule
