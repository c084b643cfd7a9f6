// Replay of recorded inputs into sesfla6_logic, printing its outputs after every edge.

`timescale 1ns / 1ps

module replay_tb;

    localparam real PERIOD = 4.0;
    localparam real SAMPLE_DELAY = 1.5;      // after each rising edge
    localparam int  MAX_CYCLES = 4096;

    logic         clk = 1'b0;
    logic         rst_n;
    logic         cal;
    logic         lowpower;
    logic [62:0]  therm;
    logic         calen;
    logic [377:0] trim;
    logic         ready;
    logic [5:0]   code;
    logic [65:0]  inputs [MAX_CYCLES];       // {rst_n, cal, lowpower, therm} of each cycle
    int           cycles;
    string        path;

    sesfla6_logic dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .lowpower(lowpower), .therm(therm),
        .calen(calen), .trim(trim), .ready(ready), .code(code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Cycle c's inputs are applied 2 ns before rising edge c, the first at time 0.
    initial begin
        if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("cycles=%d", cycles)) begin
            $display("replay_tb: give +stimulus=FILE and +cycles=N");
            $finish(1);
        end
        $readmemh(path, inputs, 0, cycles - 1);
        for (int c = 0; c < cycles; c++) begin
            {rst_n, cal, lowpower, therm} = inputs[c];
            @(posedge clk);
            #SAMPLE_DELAY;
            $display("%0d %b %b %02h %095h", c, calen, ready, code, trim);
            @(negedge clk);
        end
        $display("replayed = %0d", cycles);
        $finish(0);
    end

endmodule
