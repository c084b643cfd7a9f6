// Reset test of sesfla_encoder with unknown slice outputs.

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 4.0;
    localparam int  RESET_EDGES = 2;
    localparam int  HOLD_EDGES = 4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [30:0] therm = 'x;
    logic [4:0]  code;
    int          unknown_outputs = 0;
    int          samples = 0;

    sesfla_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample_code(string phase);
        samples++;
        for (int i = 0; i < 5; i++)
            if ($isunknown(code[i])) begin
                unknown_outputs++;
                $display("unknown code[%0d] %s at %0t ps", i, phase, $time);
            end
    endtask

    // SEQUENCE
    // therm stays unknown through reset, as the SR latches of the slices can start at mid-rail.
    initial begin
        repeat (RESET_EDGES) @(posedge clk);
        #(PERIOD / 2);
        sample_code("after reset");

        // Held in reset with unknown slices
        repeat (HOLD_EDGES) begin
            @(posedge clk);
            #(PERIOD / 2);
            sample_code("while held in reset");
        end

        // Released onto a clean code
        therm = 31'h0000_ffff;
        rst_n = 1'b1;
        repeat (HOLD_EDGES) begin
            @(posedge clk);
            #(PERIOD / 2);
            sample_code("after release");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
