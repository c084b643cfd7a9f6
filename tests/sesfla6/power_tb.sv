// Switching activity of the routed sesfla6_logic converting a sine after its calibration.

`timescale 1ns / 1ps

module power_tb;

    localparam int  SLICES = 63;
    localparam real LSB_MV = 12.5;
    localparam int  LATENCY = 3;             // edges from the sampling edge to its code
    localparam int  RESET_EDGES = 4;
    localparam int  READY_LIMIT = 300;       // edges from the release
    localparam int  SETTLE_EDGES = 8;        // from ready to the window, the code pipeline full
    localparam int  RECORD = 128;
    localparam int  SINE_CYCLES = 61;        // coherent with RECORD
    localparam real OFFSET_SIGMA_UV = 5000.0;
    localparam real NOISE_SIGMA_UV = 300.0;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         cal = 1'b0;
    logic         lowpower;
    logic [62:0]  therm = '0;
    logic         calen;
    logic [377:0] trim;
    logic         ready;
    logic [5:0]   code;

    real   period;
    string vcd_path;

    sesfla6_logic dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .lowpower(lowpower), .therm(therm),
        .calen(calen), .trim(trim), .ready(ready), .code(code)
    );

    initial begin
        int mode;
        if (!$value$plusargs("lowpower=%d", mode) || !$value$plusargs("vcd=%s", vcd_path)) begin
            $display("power_tb: give +lowpower=0|1 and +vcd=FILE");
            $finish(1);
        end
        lowpower = mode != 0;
        period = lowpower ? 16.0 : 4.0;
        forever #(period / 2) clk = ~clk;
    end

    // SLICE MODEL
    // Each slice trips at its tap plus its offset, moved by (trim - 31.5) steps, and every
    // decision carries its own noise. q follows the rising edge by 1 ns, as a latch resolves.
    int  offset_seed = 20261;
    int  noise_seed = 7;
    real offset_mv [SLICES];
    real step_mv;
    real vin_mv = 0.0;                       // input above vrefn
    real vin_sampled [LATENCY + 1];          // by edges since sampling
    logic [377:0] trim_held;
    logic         calen_held;

    initial begin
        for (int k = 0; k < SLICES; k++)
            offset_mv[k] = $dist_normal(offset_seed, 0, int'(OFFSET_SIGMA_UV)) / 1000.0;
        step_mv = 1.0;
    end

    always @(negedge clk) begin
        trim_held = trim;
        calen_held = calen;
    end

    always @(posedge clk) begin
        logic [62:0] decisions;
        real         tap;
        real         trip;
        real         noise;
        for (int age = LATENCY; age > 0; age--)
            vin_sampled[age] = vin_sampled[age - 1];
        vin_sampled[0] = vin_mv;
        for (int slice = 1; slice <= SLICES; slice++) begin
            tap = slice * LSB_MV;
            trip = tap + offset_mv[slice - 1] + (int'(trim_held[6 * (slice - 1) +: 6]) - 31.5) * step_mv;
            noise = $dist_normal(noise_seed, 0, int'(NOISE_SIGMA_UV)) / 1000.0;
            decisions[slice - 1] = (calen_held ? tap : vin_mv) + noise > trip;
        end
        therm <= #1 decisions;
    end

    // The count of taps below vin. A calibrated code may differ from it by 1 near a tap.
    function automatic int ideal_code(real vin);
        int taps = 0;
        for (int slice = 1; slice <= SLICES; slice++)
            if (vin > slice * LSB_MV)
                taps++;
        return taps;
    endfunction

    // SEQUENCE
    int edges = 0;
    int codes_seen = 0;
    int unknown = 0;
    int ready_drops = 0;
    int trims_outside = 0;
    int code_errors = 0;
    bit seen [64];

    always @(posedge clk)
        edges++;

    initial begin
        int first;

        repeat (RESET_EDGES) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        first = edges;
        while (!ready && edges - first < READY_LIMIT)
            @(negedge clk);
        if (!ready) begin
            $display("power_tb: ready did not rise within %0d edges of the release", READY_LIMIT);
            $finish(1);
        end
        $display("cycles_to_ready = %0d", edges - first);

        // The search keeps the largest code whose trip point lies below the tap, so each
        // residue lies within one step below the tap, widened by three sigma of noise.
        for (int slice = 1; slice <= SLICES; slice++) begin
            real residue;
            residue = offset_mv[slice - 1] + (int'(trim[6 * (slice - 1) +: 6]) - 31.5) * step_mv;
            if (residue < -step_mv - 3 * NOISE_SIGMA_UV / 1000.0 || residue > 3 * NOISE_SIGMA_UV / 1000.0)
                trims_outside++;
        end
        $display("trims_outside = %0d", trims_outside);

        // Full-scale sine from vrefn to vrefp, held from a quarter period after each rising
        // edge, so that the next edge samples it.
        fork
            forever begin
                @(posedge clk);
                #(period / 4);
                vin_mv = 400.0 + 400.0 * $sin(2.0 * 3.14159265358979 * SINE_CYCLES / RECORD * (edges - first));
            end
        join_none

        repeat (SETTLE_EDGES) @(posedge clk);

        // The window opens half a period after a rising edge, away from every transition. Two
        // levels below dut hold every cell instance's pins, the names that the power tool reads.
        #(period / 2);
        $dumpfile(vcd_path);
        $dumpvars(2, dut);
        repeat (RECORD) begin
            @(posedge clk);
            #1.5;
            if ($isunknown(code) || $isunknown(trim) || $isunknown(calen))
                unknown++;
            if (!ready)
                ready_drops++;
            if (!$isunknown(code) && !seen[code]) begin
                seen[code] = 1'b1;
                codes_seen++;
            end
            if (int'(code) > ideal_code(vin_sampled[LATENCY]) + 1 || int'(code) < ideal_code(vin_sampled[LATENCY]) - 1)
                code_errors++;
        end
        #(period / 2 - 1.5);
        $dumpflush;

        $display("window_ns = %.3f", RECORD * period);
        $display("codes_seen = %0d", codes_seen);
        $display("unknown_samples = %0d", unknown);
        $display("ready_drops = %0d", ready_drops);
        $display("code_errors = %0d", code_errors);
        $finish(0);
    end

endmodule
