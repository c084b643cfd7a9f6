// Thermometer-to-Gray-to-binary encoder of the Sesfla comparator array.

`timescale 1ns / 1ps

module sesfla_encoder #(
    parameter int BITS = 5
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [2**BITS-2:0]    therm,
    output logic [BITS-1:0]       code
);

    localparam int SLICES = 2**BITS - 1;

    logic [SLICES-1:0] therm_q;
    logic [SLICES+1:0] padded;    // padded[k] is T k, with T0 = 1 and T(SLICES + 1) = 0
    logic [SLICES:1]   level;     // level[k] is the filtered T k
    logic [BITS-1:0]   gray_d;
    logic [BITS-1:0]   gray_q;
    logic [BITS-1:0]   binary;

    // INPUT REGISTER
    always_ff @(posedge clk) begin
        if (!rst_n)
            therm_q <= '0;
        else
            therm_q <= therm;
    end

    // MAJORITY FILTER
    assign padded = {1'b0, therm_q, 1'b1};
    assign level = (padded[SLICES-1:0] & padded[SLICES:1]) | (padded[SLICES-1:0] & padded[SLICES+1:2])
                 | (padded[SLICES:1] & padded[SLICES+1:2]);

    // THERMOMETER TO GRAY
    // Gray bit i is the OR of T a & !T(a + 2^(i+1)) for a = 2^i, 2^i + 2^(i+2), ... below 2^BITS.
    // A term whose upper tap lies beyond the array keeps T a alone, as in G(BITS-1) = T(2^(BITS-1)).
    function automatic logic gray_bit(logic [SLICES:1] filtered, int i);
        logic result;
        for (int low = 2**i; low <= SLICES; low += 2**(i+2)) begin
            if (low + 2**(i+1) > SLICES)
                result = filtered[low];
            else if (low == 2**i)
                result = filtered[low] & ~filtered[low + 2**(i+1)];
            else
                result = result | (filtered[low] & ~filtered[low + 2**(i+1)]);
        end
        return result;
    endfunction

    for (genvar i = BITS - 1; i >= 0; i--) begin : thermometer_to_gray
        assign gray_d[i] = gray_bit(level, i);
    end

    // GRAY REGISTER
    // Gray is registered before the XOR chain so that a late middle tap moves one Gray bit
    // in one cycle and never reaches the lower binary bits through the chain.
    always_ff @(posedge clk) begin
        if (!rst_n)
            gray_q <= '0;
        else
            gray_q <= gray_d;
    end

    // GRAY TO BINARY
    for (genvar i = 0; i < BITS; i++) begin : gray_to_binary
        assign binary[i] = ^gray_q[BITS-1:i];
    end

    // OUTPUT REGISTER
    always_ff @(posedge clk) begin
        if (!rst_n)
            code <= '0;
        else
            code <= binary;
    end

endmodule
