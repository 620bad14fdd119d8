`timescale 1ns/1ps

// Known answers for the logic checker: the controller and its checker in Icarus with a ring of fixed period
module logic_checker_tb;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic ready = 1'b0;
    logic fout = 1'b0;
    logic [1:0] window = 2'd0;
    logic [15:0] count;
    logic valid;
    logic run;

    lobira_logic_top top (.*);

    always #500 clk = ~clk;

    // +period=NS sets the ring period, +offset=N adds N to COUNT once VALID is high
    real period = 20000.0;
    int offset = 0;
    logic [15:0] wrong;

    always @(posedge run) begin : ring
        #(1000.0);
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

    initial begin
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("offset=%d", offset));

        #100250;
        en = 1'b1;
        #5000;
        ready = 1'b1;
        wait (valid === 1'b1);
        #1;
        wrong = count + offset;
        if (offset != 0) force top.count = wrong;
        #40000;
        en = 1'b0;
        ready = 1'b0;
        release top.count;
        #60000;
        $finish;
    end

endmodule
