// Self-checking bench of sesfla_encoder against the Gray truth table.

`timescale 1ns / 1ps

module encoder_tb;

    localparam real PERIOD = 4.0;
    localparam int  LATENCY = 2;           // edges from the edge that registers therm to valid code
    localparam int  MAX_CYCLES = 4096;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [30:0] therm = '0;
    logic [4:0]  code;

    sesfla_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    always #(PERIOD / 2) clk = ~clk;

    // EXPECTATIONS BY CYCLE
    // The word registered at edge n is checked after edge n + LATENCY.
    int  cycle = 0;
    int  expected_count[MAX_CYCLES];
    int  ones_count[MAX_CYCLES];
    bit  clean[MAX_CYCLES];
    bit  checked[MAX_CYCLES];
    int  passed = 0;
    int  failed = 0;

    function automatic logic [30:0] thermometer(int count);
        return (31'b1 << count) - 31'b1;
    endfunction

    function automatic logic [4:0] gray(int count);
        return 5'(count ^ (count >> 1));
    endfunction

    function automatic int popcount(logic [30:0] word);
        int total = 0;
        for (int k = 0; k < 31; k++)
            total += word[k];
        return total;
    endfunction

    function automatic int distance(int first, int second);
        return first > second ? first - second : second - first;
    endfunction

    // WORD REGISTERED AT THE NEXT EDGE
    task automatic expect_word(logic [30:0] word, int count, bit is_clean);
        therm = word;
        expected_count[cycle + 1] = count;
        ones_count[cycle + 1] = popcount(word);
        clean[cycle + 1] = is_clean;
        checked[cycle + 1] = 1'b1;
        @(posedge clk);
        #(PERIOD / 2);
    endtask

    // GRAY REGISTER PROBE
    // gray_q is sampled one edge before code and must be the Gray truth-table entry of that
    // code. The gate-level netlist keeps no register names, so there only code is judged.
    logic [4:0] gray_seen[MAX_CYCLES];

    function automatic bit gray_matches(int source, int result);
`ifdef GATE_LEVEL
        return 1'b1;
`else
        return gray_seen[source + 1] == gray(result);
`endif
    endfunction

    // CHECK AFTER EVERY EDGE
    always @(posedge clk) begin
        #0.5;
        cycle++;
`ifndef GATE_LEVEL
        gray_seen[cycle] = dut.gray_q;
`endif
        if (cycle > LATENCY && checked[cycle - LATENCY])
            judge(cycle - LATENCY);
    end

    task automatic judge(int source);
        int  result = int'(code);
        bit  good;
        if ($isunknown(code)) begin
            good = 1'b0;
        end else if (clean[source]) begin
            good = result == expected_count[source] && gray_matches(source, result);
        end else begin
            good = distance(result, expected_count[source]) <= 1
                && distance(result, ones_count[source]) <= 1
                && gray_matches(source, result);
        end
        if (good) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL cycle %0d: therm count %0d (%0d ones, %s) gave code %0d",
                     source, expected_count[source], ones_count[source],
                     clean[source] ? "clean" : "bubble", code);
        end
    endtask

    // STIMULUS
    initial begin
        int          ramp[8];
        logic [30:0] settled;
        logic [30:0] word;

        repeat (2) @(posedge clk);
        #(PERIOD / 2);
        rst_n = 1'b1;

        // Clean codes
        for (int count = 0; count < 32; count++)
            expect_word(thermometer(count), count, 1'b1);
        $display("clean codes: %0d words", 32);

        // Every single bubble
        for (int count = 0; count < 32; count++)
            for (int bit_index = 0; bit_index < 31; bit_index++)
                expect_word(thermometer(count) ^ (31'b1 << bit_index), count, 1'b0);
        $display("single bubbles: %0d words", 32 * 31);

        // Late tap 16
        // therm[15] (T16) settles 10 ps before the edge in the first pass and 10 ps after it
        // in the second, so the flip-flop takes the new side or the old one. Every code must
        // stay within 1 LSB of the count that the ramp has reached.
        ramp = '{14, 15, 16, 17, 16, 15, 16, 15};
        expect_word(thermometer(14), 14, 1'b1);
        for (int pass = 0; pass < 2; pass++) begin
            for (int step = 0; step < 8; step++) begin
                settled = thermometer(ramp[step]);
                word = settled;
                word[15] = therm[15];
                therm = word;
                expected_count[cycle + 1] = ramp[step];
                ones_count[cycle + 1] = ramp[step];
                clean[cycle + 1] = 1'b0;
                checked[cycle + 1] = 1'b1;
                if (pass == 0) begin
                    #(PERIOD / 2 - 0.01);
                    therm = settled;
                    @(posedge clk);
                end else begin
                    @(posedge clk);
                    #0.01;
                    therm = settled;
                end
                #(PERIOD / 2 - (pass == 0 ? 0.0 : 0.01));
            end
        end
        expect_word(thermometer(15), 15, 1'b1);
        $display("late tap 16: %0d words", 2 * 8);

        repeat (LATENCY + 1) @(posedge clk);
        #1;
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
