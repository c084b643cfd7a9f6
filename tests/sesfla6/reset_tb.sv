// Reset test of sesfla6_logic with unknown slice outputs and an unknown cal.

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 4.0;
    localparam int  RESET_EDGES = 2;
    localparam int  HOLD_EDGES = 4;
    localparam int  RUN_EDGES = 100;         // past the end of the calibration that the release starts

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         cal = 1'bx;
    logic         lowpower = 1'b0;
    logic [62:0]  therm = 'x;
    logic         calen;
    logic [377:0] trim;
    logic         ready;
    logic [5:0]   code;
    int           unknown_outputs = 0;
    int           samples = 0;

    sesfla6_logic dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .lowpower(lowpower), .therm(therm),
        .calen(calen), .trim(trim), .ready(ready), .code(code)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample_outputs(string phase);
        samples++;
        if ($isunknown(calen)) begin
            unknown_outputs++;
            $display("unknown calen %s at %0t ps", phase, $time);
        end
        if ($isunknown(ready)) begin
            unknown_outputs++;
            $display("unknown ready %s at %0t ps", phase, $time);
        end
        for (int i = 0; i < 6; i++)
            if ($isunknown(code[i])) begin
                unknown_outputs++;
                $display("unknown code[%0d] %s at %0t ps", i, phase, $time);
            end
        for (int i = 0; i < 378; i++)
            if ($isunknown(trim[i])) begin
                unknown_outputs++;
                $display("unknown trim[%0d] %s at %0t ps", i, phase, $time);
            end
    endtask

    // SEQUENCE
    // therm stays unknown through reset, as the SR latches of the slices can start at mid-rail,
    // and so does cal, which the host may not drive yet.
    initial begin
        repeat (RESET_EDGES) @(posedge clk);
        #(PERIOD / 2);
        sample_outputs("after reset");

        // Held in reset
        repeat (HOLD_EDGES) begin
            @(posedge clk);
            #(PERIOD / 2);
            sample_outputs("while held in reset");
        end

        // Released onto a clean code, through the calibration that the release starts
        therm = 63'h0000_0000_ffff_ffff;
        cal = 1'b0;
        rst_n = 1'b1;
        repeat (RUN_EDGES) begin
            @(posedge clk);
            #(PERIOD / 2);
            sample_outputs("after release");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
