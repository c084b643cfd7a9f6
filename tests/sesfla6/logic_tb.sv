// Self-checking bench of sesfla6_logic around a behavioural model of the 63 slices.

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 4.0;
    localparam int  SLICES = 63;
    localparam real LSB_MV = 12.5;
    localparam int  LATENCY = 3;             // edges from the sampling edge to its code
    localparam int  CALIBRATION_CYCLES = 78;
    localparam int  CALEN_CYCLES = 74;
    localparam int  RELEASE_TO_CALEN = 2;    // edges from the first that samples rst_n high
    localparam int  CAL_TO_CALEN = 3;        // edges from the first that samples cal high
    localparam int  MODE_TO_READY = 2;       // edges from the first that samples a new lowpower
    localparam int  RANDOM_SLICE = 40;       // slice k, read on therm[k-1]
    localparam real OFFSET_SIGMA_UV = 5000.0;
    localparam real NOISE_SIGMA_UV = 300.0;
    localparam real TAP_GUARD_MV = 3.125;    // a quarter LSB either side of a tap allows 1 LSB
    localparam int  MAX_CYCLES = 16384;
    localparam int  MAX_MESSAGES = 40;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         cal = 1'b0;
    logic         lowpower = 1'b0;
    logic [62:0]  therm = '0;
    logic         calen;
    logic [377:0] trim;
    logic         ready;
    logic [5:0]   code;

    sesfla6_logic dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .lowpower(lowpower), .therm(therm),
        .calen(calen), .trim(trim), .ready(ready), .code(code)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int messages = 0;
    int cycle = 0;                           // rising edges so far

    task automatic fail(string text);
        failures++;
        if (messages < MAX_MESSAGES)
            $display("FAIL cycle %0d: %s", cycle, text);
        messages++;
    endtask

    // SLICE MODEL
    // Each slice trips at its tap plus its offset, moved by (trim - 31.5) steps. Offsets and
    // the step differ between modes. Trims and calen are taken at the falling edge, where
    // they have settled, and every decision carries its own noise.
    int  offset_seed = 20261;
    int  noise_seed = 7;
    int  random_seed = 3;
    real offset_mv [2][SLICES];
    real step_mv [2] = '{1.0, 1.2};
    real vin_mv = 0.0;                       // input above vrefn
    logic [377:0] trim_held;
    logic         calen_held;
    logic [62:0]  decided_at [MAX_CYCLES];   // by the number of the edge that decided
    logic [377:0] trim_at [MAX_CYCLES];

    function automatic real tap_mv(int slice);
        return slice * LSB_MV;
    endfunction

    function automatic int trim_of(logic [377:0] word, int slice);
        return int'(word[6 * (slice - 1) +: 6]);
    endfunction

    function automatic real residue_mv(int mode, int slice, int trim_code);
        return offset_mv[mode][slice - 1] + (trim_code - 31.5) * step_mv[mode];
    endfunction

    initial begin
        real largest;
        largest = 0.0;
        for (int mode = 0; mode < 2; mode++)
            for (int k = 0; k < SLICES; k++) begin
                offset_mv[mode][k] = $dist_normal(offset_seed, 0, int'(OFFSET_SIGMA_UV)) / 1000.0;
                if (offset_mv[mode][k] > largest || -offset_mv[mode][k] > largest)
                    largest = offset_mv[mode][k] > 0 ? offset_mv[mode][k] : -offset_mv[mode][k];
            end
        $display("largest_offset_mv = %.2f", largest);
    end

    always @(negedge clk) begin
        trim_held = trim;
        calen_held = calen;
    end

    always @(posedge clk) begin
        logic [62:0] decisions;
        int          mode;
        real         gate_mv;
        real         trip_mv;
        real         noise_mv;
        mode = lowpower ? 1 : 0;
        for (int slice = 1; slice <= SLICES; slice++) begin
            if (slice == RANDOM_SLICE) begin
                decisions[slice - 1] = $random(random_seed) & 1;
            end else begin
                gate_mv = calen_held ? tap_mv(slice) : vin_mv;
                trip_mv = tap_mv(slice) + residue_mv(mode, slice, trim_of(trim_held, slice));
                noise_mv = $dist_normal(noise_seed, 0, int'(NOISE_SIGMA_UV)) / 1000.0;
                decisions[slice - 1] = gate_mv + noise_mv > trip_mv;
            end
        end
        decided_at[cycle + 1] = decisions;
        trim_at[cycle + 1] = trim_held;
        therm <= #1 decisions;
    end

    // MONITOR
    // Every edge is numbered, and the outputs are read 1 ns after it.
    real vin_at [MAX_CYCLES];
    int  calen_rise = -1;
    int  calen_fall = -1;
    int  ready_rise = -1;
    int  ready_fall = -1;
    int  calibrations = 0;
    int  completed = 0;
    bit  abort_expected = 1'b0;
    logic calen_before = 1'b0;
    logic ready_before = 1'b0;

    bit  ramp_on = 1'b0;
    int  ramp_first = 0;
    bit  code_seen [64];

    always @(posedge clk) begin
        vin_at[cycle + 1] = vin_mv;
        #1;
        cycle++;

        if (cycle > 2 && ($isunknown(calen) || $isunknown(ready) || $isunknown(code) || $isunknown(trim)))
            fail("an output is unknown");
        if (!ready && code != 0)
            fail($sformatf("code %0d while ready is low", code));

        if (calen && !calen_before) begin
            calen_rise = cycle;
            calibrations++;
        end
        if (!calen && calen_before) begin
            calen_fall = cycle;
            if (!abort_expected && calen_fall - calen_rise != CALEN_CYCLES)
                fail($sformatf("calen was high for %0d cycles", calen_fall - calen_rise));
        end
        if (ready && !ready_before) begin
            ready_rise = cycle;
            completed++;
            if (ready_rise - calen_rise != CALIBRATION_CYCLES)
                fail($sformatf("ready rose %0d cycles after calen", ready_rise - calen_rise));
        end
        if (!ready && ready_before)
            ready_fall = cycle;
        calen_before = calen;
        ready_before = ready;

        if (ramp_on && cycle - LATENCY >= ramp_first)
            check_code(vin_at[cycle - LATENCY]);
    end

    // CODE CHECK
    // The code must be the count of taps below vin, within 1 LSB near a tap. Within two taps of
    // the slice that decides at random it may be 2 LSB off, because a random 1 two places above
    // a transition that noise has moved down one place forms a pair that the filter keeps.
    task automatic check_code(real vin);
        int  ideal;
        int  allowed;
        int  result = int'(code);
        ideal = 0;
        allowed = 0;
        for (int slice = 1; slice <= SLICES; slice++) begin
            if (vin > tap_mv(slice))
                ideal++;
            if (vin > tap_mv(slice) - TAP_GUARD_MV && vin < tap_mv(slice) + TAP_GUARD_MV)
                allowed = 1;
        end
        if (vin >= tap_mv(RANDOM_SLICE) - 2 * LSB_MV && vin <= tap_mv(RANDOM_SLICE) + 2 * LSB_MV)
            allowed = 2;
        code_seen[result] = 1'b1;
        if (result > ideal + allowed || result < ideal - allowed)
            fail($sformatf("vin %.3f mV gave code %0d, ideal %0d", vin, result, ideal));
    endtask

    // STEPS
    task automatic next_edges(int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 2);
    endtask

    // The first edge that samples a change made now.
    function automatic int sampling_edge();
        return cycle + 1;
    endfunction

    task automatic wait_ready(int limit, string name);
        int waited = 0;
        while (!ready && waited < limit) begin
            next_edges(1);
            waited++;
        end
        if (!ready)
            fail($sformatf("%s: ready did not rise within %0d cycles", name, limit));
    endtask

    // The search keeps the largest code whose trip point lies below the tap, so a residue
    // lies between one step below the tap and the tap, widened by the votes' noise.
    task automatic check_trims(string name);
        int  mode = lowpower ? 1 : 0;
        real margin = 3 * NOISE_SIGMA_UV / 1000.0;
        real lowest = 0.0;
        real highest = -100.0;
        real total = 0.0;
        for (int slice = 1; slice <= SLICES; slice++) begin
            real residue;
            if (slice == RANDOM_SLICE)
                continue;
            residue = residue_mv(mode, slice, trim_of(trim, slice));
            total += residue;
            lowest = residue < lowest ? residue : lowest;
            highest = residue > highest ? residue : highest;
            if (residue < -step_mv[mode] - margin || residue > margin)
                fail($sformatf("%s: slice %0d kept trim %0d, %.3f mV from its tap", name, slice,
                               trim_of(trim, slice), residue));
        end
        $display("%s: residues from %.3f to %.3f mV, mean %.3f mV, step %.2f mV", name, lowest, highest,
                 total / (SLICES - 1), step_mv[mode]);
    endtask

    // SEARCH REPLAY
    // The search is replayed from the decisions that the model made, with calen's rise as
    // edge 0: the trial of bit b is set at edge 32 + 7 (5 - b) and decided on at the next five
    // edges. Every trial that the slices saw and every kept trim must match the replay.
    task automatic check_search(string name);
        int mismatches = 0;
        for (int slice = 1; slice <= SLICES; slice++) begin
            logic [5:0] expected = 6'b100000;
            for (int b = 5; b >= 0; b--) begin
                int first = calen_rise + 32 + 7 * (5 - b);
                int votes = 0;
                for (int j = 1; j <= 5; j++) begin
                    if (trim_of(trim_at[first + j], slice) != expected)
                        mismatches++;
                    votes += decided_at[first + j][slice - 1];
                end
                expected[b] = votes >= 3;
                if (b > 0)
                    expected[b - 1] = 1'b1;
            end
            if (trim_of(trim, slice) != expected) begin
                mismatches++;
                fail($sformatf("%s: slice %0d kept trim %0d, the replay %0d", name, slice,
                               trim_of(trim, slice), expected));
            end
        end
        if (mismatches)
            fail($sformatf("%s: %0d trials or trims differ from the replay", name, mismatches));
    endtask

    task automatic ramp(string name);
        int missing = 0;
        for (int c = 0; c < 64; c++)
            code_seen[c] = 1'b0;
        ramp_first = sampling_edge();
        ramp_on = 1'b1;
        for (real level = -LSB_MV; level <= 64 * LSB_MV + 0.001; level += LSB_MV / 8) begin
            vin_mv = level;
            next_edges(1);
        end
        next_edges(LATENCY);
        ramp_on = 1'b0;
        for (int c = 0; c < 64; c++)
            if (!code_seen[c]) begin
                missing++;
                fail($sformatf("%s: code %0d never came", name, c));
            end
        $display("%s: %0d codes missing", name, missing);
        vin_mv = 0.0;
    endtask

    // CASES
    int cycles_to_ready = -1;

    initial begin
        int edge_seen;
        int count;
        int failures_before;

        // Release of rst_n
        failures_before = failures;
        next_edges(4);
        if (calen || ready || code != 0 || trim !== {SLICES{6'b100000}})
            fail("reset: calen, ready, code or the trims are not at their reset values");
        rst_n = 1'b1;
        edge_seen = sampling_edge();
        wait_ready(300, "release");
        cycles_to_ready = ready_rise - edge_seen;
        if (calen_rise != edge_seen + RELEASE_TO_CALEN)
            fail($sformatf("release: calen rose %0d cycles after the release", calen_rise - edge_seen));
        check_trims("release");
        check_search("release");
        $display("release: %0d failures", failures - failures_before);

        // Slow ramp after calibration, fast mode
        failures_before = failures;
        ramp("ramp fast");
        $display("ramp fast: %0d failures", failures - failures_before);

        // cal held high for many cycles
        failures_before = failures;
        count = calibrations;
        cal = 1'b1;
        edge_seen = sampling_edge();
        next_edges(400);
        cal = 1'b0;
        next_edges(100);
        if (calibrations != count + 1)
            fail($sformatf("cal held: %0d calibrations started", calibrations - count));
        if (calen_rise != edge_seen + CAL_TO_CALEN)
            fail($sformatf("cal held: calen rose %0d cycles after cal", calen_rise - edge_seen));
        if (!ready)
            fail("cal held: ready is low at the end");
        check_trims("cal held");
        check_search("cal held");
        $display("cal held: %0d failures", failures - failures_before);

        // cal pulsed during a calibration
        failures_before = failures;
        count = calibrations;
        cal = 1'b1;
        next_edges(1);
        cal = 1'b0;
        next_edges(30);
        cal = 1'b1;
        next_edges(1);
        cal = 1'b0;
        next_edges(45);
        cal = 1'b1;
        next_edges(1);
        cal = 1'b0;
        wait_ready(100, "cal pulsed");
        check_search("cal pulsed");
        next_edges(200);
        if (calibrations != count + 1)
            fail($sformatf("cal pulsed: %0d calibrations started", calibrations - count));
        if (!ready)
            fail("cal pulsed: ready is low at the end");
        $display("cal pulsed: %0d failures", failures - failures_before);

        // Change of lowpower, then a calibration in low-power mode
        failures_before = failures;
        count = calibrations;
        lowpower = 1'b1;
        edge_seen = sampling_edge();
        next_edges(200);
        if (ready || ready_fall != edge_seen + MODE_TO_READY)
            fail($sformatf("lowpower: ready fell %0d cycles after the change", ready_fall - edge_seen));
        if (calibrations != count)
            fail("lowpower: a calibration started without cal");
        cal = 1'b1;
        next_edges(1);
        cal = 1'b0;
        wait_ready(100, "lowpower");
        check_trims("lowpower");
        check_search("lowpower");
        ramp("ramp low power");
        $display("lowpower: %0d failures", failures - failures_before);

        // Change of lowpower during a calibration
        failures_before = failures;
        count = completed;
        cal = 1'b1;
        next_edges(1);
        cal = 1'b0;
        next_edges(40);
        abort_expected = 1'b1;
        lowpower = 1'b0;
        edge_seen = sampling_edge();
        next_edges(200);
        abort_expected = 1'b0;
        if (calen_fall != edge_seen + MODE_TO_READY || calen || ready || completed != count)
            fail("lowpower during calibration: the calibration did not stop with ready low");
        cal = 1'b1;
        next_edges(1);
        cal = 1'b0;
        wait_ready(100, "lowpower during calibration");
        check_trims("lowpower during calibration");
        check_search("lowpower during calibration");
        $display("lowpower during calibration: %0d failures", failures - failures_before);

        $display("random slice %0d kept trim %0d", RANDOM_SLICE, trim_of(trim, RANDOM_SLICE));
        $display("cycles_to_ready = %0d", cycles_to_ready);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
