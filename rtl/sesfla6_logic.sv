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
    localparam int SETTLE_CYCLES = 4;
    localparam logic [5:0] TRIM_START = 6'b100000;

    typedef enum logic [1:0] {IDLE, WAIT, SEARCH, SETTLE} state_t;

    state_t            state;
    logic              calibrating;
    logic              start;
    logic              mode_change;
    logic              released;
    logic [2:0]        cal_sync;         // two synchronising stages, then the level one edge before
    logic [2:0]        lowpower_sync;
    logic [4:0]        timer;
    logic [2:0]        bit_index;
    logic              bit_done;
    logic [SLICES-1:0] therm_q;
    logic              calibration_clk;
    logic [5:0]        encoder_code;

    // ENCODER
    sesfla_encoder #(.BITS(6)) encoder (
        .clk(clk),
        .rst_n(rst_n),
        .therm(therm),
        .code(encoder_code)
    );

    assign code = encoder_code & {6{ready}};

    // CALIBRATION INPUT REGISTER
    // The same register as the encoder's own input register, which synthesis merges with it.
    // The search reads each slice here, ahead of the majority filter, because in calibration
    // every slice decides on its own offset and its neighbours' decisions mean nothing.
    always_ff @(posedge clk) begin
        if (!rst_n)
            therm_q <= '0;
        else
            therm_q <= therm;
    end

    // CONTROL INPUTS
    // lowpower is loaded straight into its synchroniser during reset, so that the release
    // never reads as a change of mode. cal's stages reset high, so a rising edge needs cal
    // low at one clock edge after reset first.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            cal_sync <= '1;
            lowpower_sync <= {3{lowpower}};
            released <= 1'b0;
        end else begin
            cal_sync <= {cal_sync[1:0], cal};
            lowpower_sync <= {lowpower_sync[1:0], lowpower};
            released <= 1'b1;
        end
    end

    assign calibrating = state != IDLE;
    assign mode_change = lowpower_sync[1] ^ lowpower_sync[2];
    assign start = (rst_n & ~released) | (cal_sync[1] & ~cal_sync[2] & ~calibrating);
    assign bit_done = state == SEARCH && timer == BIT_CYCLES - 1;

    // SEQUENCE
    // A change of mode stops a calibration in progress and leaves ready low until cal starts
    // a new one. A rising edge of cal during a calibration is ignored.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state <= IDLE;
            calen <= 1'b0;
            ready <= 1'b0;
        end else if (mode_change) begin
            state <= IDLE;
            calen <= 1'b0;
            ready <= 1'b0;
        end else if (start) begin
            state <= WAIT;
            calen <= 1'b1;
            ready <= 1'b0;
        end else begin
            case (state)
                WAIT:
                    if (timer == WAIT_CYCLES - 1)
                        state <= SEARCH;
                SEARCH:
                    if (bit_done && bit_index == 0) begin
                        state <= SETTLE;
                        calen <= 1'b0;
                    end
                SETTLE:
                    if (timer == SETTLE_CYCLES - 1) begin
                        state <= IDLE;
                        ready <= 1'b1;
                    end
                default: ;
            endcase
        end
    end

    // CLOCK GATE
    // The search's registers run only in reset and while a calibration is under way.
    sesfla6_clock_gate calibration_gate (
        .clk(clk),
        .enable(!rst_n || start || calibrating),
        .gated_clk(calibration_clk)
    );

    // TIMER
    // It counts the wait, the cycles of each bit and the settling. The wait ends as the
    // timer wraps from 31 to 0.
    always_ff @(posedge calibration_clk) begin
        if (!rst_n || start) begin
            timer <= '0;
            bit_index <= 3'd5;
        end else if (bit_done) begin
            timer <= '0;
            bit_index <= bit_index - 3'd1;
        end else begin
            timer <= timer + 5'd1;
        end
    end

    // SEARCH
    // The trial bit is set at cycle 0 of its 7, the slice decides on it at cycles 1 to 5,
    // and each decision reaches therm_q one cycle later. Four votes are counted at cycles 2
    // to 5, and the fifth is read from therm_q as the bit is kept or cleared.
    for (genvar k = 0; k < SLICES; k++) begin : slice
        logic [5:0] value;
        logic [2:0] votes;
        logic       majority;

        assign majority = votes + therm_q[k] >= 3'd3;

        always_ff @(posedge calibration_clk) begin
            if (!rst_n || start) begin
                value <= TRIM_START;
                votes <= '0;
            end else if (bit_done) begin
                value[bit_index] <= majority;
                if (bit_index != 0)
                    value[bit_index - 1] <= 1'b1;
                votes <= '0;
            end else if (state == SEARCH && timer >= 2) begin
                votes <= votes + therm_q[k];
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
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched <= enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
