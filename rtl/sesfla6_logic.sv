// Encoder and foreground offset calibration of the Sesfla6 comparator array.

`timescale 1ns / 1ps

module sesfla6_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         cal,
    input  logic         lowpower,
    input  logic [62:0]  therm,
    output logic         calen,
    output logic [377:0] trim,     // trim[6k+5:6k] drives slice k + 1
    output logic         ready,
    output logic [5:0]   code
);

    localparam int SLICES = 63;
    localparam int WAIT_CYCLES = 32;
    localparam int BIT_CYCLES = 7;
    localparam int CALEN_CYCLES = WAIT_CYCLES + 6 * BIT_CYCLES;
    localparam int READY_CYCLES = CALEN_CYCLES + 4;
    localparam logic [5:0] TRIM_START = 6'b100000;

    logic              reset_q;          // rst_n taken through one flip-flop
    logic              released;
    logic [2:0]        cal_sync;         // two synchronising stages, then the level one edge before
    logic [2:0]        lowpower_sync;
    logic              mode_change;
    logic              start;
    logic              launch;           // start, one cycle later
    logic              busy;
    logic              clear;
    logic [6:0]        count;            // edges since calen rose
    logic              counting;         // the next edge adds a vote
    logic              deciding;         // the next edge keeps or clears the trial bit
    logic [5:0]        trial;            // one-hot, the bit under trial
    logic              gate_enable;
    logic              strobe_clk;
    logic [5:0]        encoder_code;

    // ENCODER
    sesfla_encoder #(.BITS(6)) encoder (
        .clk(clk),
        .rst_n(rst_n),
        .therm(therm),
        .code(encoder_code)
    );

    assign code = encoder_code & {6{ready}};

    // RESET
    // The calibration takes rst_n through one flip-flop, because rst_n arrives late in the
    // cycle and the 582 registers that it clears cannot all be reached from the pin in the
    // rest of it. rst_n must therefore be low for at least two clock edges.
    always_ff @(posedge clk)
        reset_q <= rst_n;

    // CONTROL INPUTS
    // lowpower is loaded straight into its synchroniser during reset, so that the release
    // never reads as a change of mode. cal's stages reset high, so a rising edge needs cal
    // low at one clock edge after reset first.
    always_ff @(posedge clk) begin
        if (!reset_q) begin
            cal_sync <= '1;
            lowpower_sync <= {3{lowpower}};
            released <= 1'b0;
        end else begin
            cal_sync <= {cal_sync[1:0], cal};
            lowpower_sync <= {lowpower_sync[1:0], lowpower};
            released <= 1'b1;
        end
    end

    assign mode_change = lowpower_sync[1] ^ lowpower_sync[2];
    assign start = (reset_q & ~released) | (cal_sync[1] & ~cal_sync[2] & ~busy & ~launch);

    // SEQUENCE
    // A change of mode stops a calibration in progress and leaves ready low until cal starts
    // a new one. A rising edge of cal during a calibration is ignored.
    always_ff @(posedge clk) begin
        if (!reset_q) begin
            launch <= 1'b0;
            busy <= 1'b0;
            calen <= 1'b0;
            ready <= 1'b0;
        end else if (mode_change) begin
            launch <= 1'b0;
            busy <= 1'b0;
            calen <= 1'b0;
            ready <= 1'b0;
        end else begin
            launch <= start;
            if (start)
                ready <= 1'b0;
            if (launch) begin
                busy <= 1'b1;
                calen <= 1'b1;
            end else if (busy && deciding && trial[0]) begin
                calen <= 1'b0;
            end else if (busy && count == READY_CYCLES - 1) begin
                busy <= 1'b0;
                ready <= 1'b1;
            end
        end
    end

    // CLOCK GATES
    // The search's registers run only in reset and while a calibration is under way. Each
    // slice, and the strobes, have a gate of their own, strong enough to drive their ten
    // registers without a tree. A single gate ahead of all the search's registers put about
    // 2 ns of insertion delay on every clock of the logic at the slow corner, and one gate for
    // four slices left trim about 3.1 ns behind clk.
    assign clear = !reset_q || launch;
    assign gate_enable = clear || busy;

    sesfla6_clock_gate strobe_gate (
        .clk(clk),
        .enable(gate_enable),
        .gated_clk(strobe_clk)
    );

    // STROBES
    // The strobes that reach all 63 slices are registered, so that each slice sees them
    // straight from a flip-flop. They are decoded from the count before the edge, one less
    // than the count that they belong to, which keeps the incrementer out of their paths.
    // The trial of bit b is set as count reaches 32 + 7 (5 - b), the slices decide on it at
    // the next five edges, and each decision is registered one edge later. Four votes are
    // added at the edges after counts 34 to 37 of each bit, and the fifth is read from its
    // register at the edge after count 38, which keeps or clears the bit and sets the next trial.
    function automatic logic counts_next(logic [6:0] value);
        logic result = 1'b0;
        for (int i = 0; i < 6; i++)
            for (int j = 2; j < BIT_CYCLES - 1; j++)
                result |= value == WAIT_CYCLES + BIT_CYCLES * i + j - 1;
        return result;
    endfunction

    function automatic logic decides_next(logic [6:0] value);
        logic result = 1'b0;
        for (int i = 0; i < 6; i++)
            result |= value == WAIT_CYCLES + BIT_CYCLES * i + BIT_CYCLES - 2;
        return result;
    endfunction

    always_ff @(posedge strobe_clk) begin
        if (clear) begin
            count <= '0;
            counting <= 1'b0;
            deciding <= 1'b0;
            trial <= TRIM_START;
        end else begin
            count <= count + 7'd1;
            counting <= counts_next(count);
            deciding <= decides_next(count);
            if (deciding)
                trial <= trial >> 1;
        end
    end

    // SEARCH
    // Each slice registers its own therm bit on its gated clock, apart from the encoder's input
    // register, because in calibration every slice decides on its own offset and its
    // neighbours' decisions mean nothing. Sharing the encoder's register put the votes' load on
    // it and cost the Gray tree 0.5 ns at the slow corner.
    for (genvar k = 0; k < SLICES; k++) begin : slice
        logic       slice_clk;
        logic       decision;
        logic [5:0] value;
        logic [2:0] votes;
        logic       majority;

        sesfla6_clock_gate gate (
            .clk(clk),
            .enable(gate_enable),
            .gated_clk(slice_clk)
        );

        assign majority = votes + decision >= 3'd3;

        always_ff @(posedge slice_clk) begin
            decision <= therm[k];
            if (clear) begin
                value <= TRIM_START;
                votes <= '0;
            end else if (deciding) begin
                for (int b = 0; b < 6; b++)
                    if (trial[b])
                        value[b] <= majority;
                    else if (b < 5 && trial[b + 1])
                        value[b] <= 1'b1;
                votes <= '0;
            end else if (counting) begin
                votes <= votes + decision;
            end
        end

        assign trim[6*k +: 6] = value;
    end

endmodule

module sesfla6_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_4 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched <= enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
