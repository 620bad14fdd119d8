`timescale 1ns/1ps

// Saturation of COUNT, a white-box part of the logic bench in Icarus alone
module lobira_logic_saturation;

    localparam real CLK_PERIOD = 1000.0;

    // FOUT at 2.2 CLK periods, about the fastest that the synchroniser passes
    localparam real FOUT_PERIOD = 2200.0;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic ready = 1'bx;
    logic ref_ready = 1'b0;
    logic fout = 1'b0;
    logic [1:0] window = 2'd1;
    logic [1:0] mode = 2'd0;
    logic [1:0] sel = 2'd0;
    logic [15:0] count;
    logic valid;
    logic run;
    logic sleep;
    logic [1:0] sel_sampled;

    lobira_controller dut (.*);

    always #(CLK_PERIOD / 2) clk = ~clk;

    // ring parked low while run is low
    always @(posedge run) begin : ring
        #(300.0);
        forever begin
            fout = 1'b1;
            #(FOUT_PERIOD / 2);
            fout = 1'b0;
            #(FOUT_PERIOD / 2);
        end
    end

    always @(negedge run) begin
        disable ring;
        fout = 1'b0;
    end

    // The tally is watched from the preset to the end of the window, where it must stay at 65535 once there.
    bit watching = 1'b0;
    bit reached = 1'b0;
    int wraps = 0;

    always @(posedge clk)
        if (watching) begin
            if (dut.tally == 16'hffff) reached = 1'b1;
            else if (reached) wraps++;
        end

    task automatic report(input string name, input bit ok, input string detail);
        $display("check %s 1 %s %s", name, ok ? "pass" : "fail", detail);
    endtask

    initial begin
        #10;
        en = 1'b0;
        ready = 1'b0;
        repeat (4) @(posedge clk);
        #250;
        ready = 1'b1;
        en = 1'b1;

        // FOUT cannot pass the synchroniser faster than one edge in two cycles, so no window reaches 65535
        // from zero. We deposit the tally 200 edges short of full, a quarter into window 1.
        @(posedge run);
        @(negedge run);
        @(posedge run);
        repeat (1024) @(posedge clk);
        @(negedge clk);
        force dut.tally = 16'hffff - 16'd200;
        @(negedge clk);
        release dut.tally;
        watching = 1'b1;

        for (int i = 0; i < 8192 && valid !== 1'b1; i++) @(posedge clk);
        watching = 1'b0;
        @(negedge clk);

        report("saturation_count", valid === 1'b1 && count === 16'hffff,
               $sformatf("VALID %b, COUNT %0d", valid, count));
        report("saturation_no_wrap", reached && wraps == 0,
               $sformatf("tally reached 65535 %0b, %0d cycles below it afterwards", reached, wraps));
        $finish;
    end

endmodule
