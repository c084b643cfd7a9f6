// Thermometer-to-Gray-to-binary encoder of the Sesfla comparator array.

`timescale 1ns / 1ps

module sesfla_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [30:0] therm,
    output logic [4:0]  code
);

    logic [30:0] therm_q;
    logic [32:0] padded;    // padded[k] is T k, with T0 = 1 and T32 = 0
    logic [31:1] level;     // level[k] is the filtered T k
    logic [4:0]  gray_d;
    logic [4:0]  gray_q;
    logic [4:0]  binary;

    // INPUT REGISTER
    always_ff @(posedge clk) begin
        if (!rst_n)
            therm_q <= '0;
        else
            therm_q <= therm;
    end

    // MAJORITY FILTER
    assign padded = {1'b0, therm_q, 1'b1};
    assign level = (padded[30:0] & padded[31:1]) | (padded[30:0] & padded[32:2]) | (padded[31:1] & padded[32:2]);

    // THERMOMETER TO GRAY
    assign gray_d[4] = level[16];
    assign gray_d[3] = level[8] & ~level[24];
    assign gray_d[2] = (level[4] & ~level[12]) | (level[20] & ~level[28]);
    assign gray_d[1] = (level[2] & ~level[6]) | (level[10] & ~level[14])
                     | (level[18] & ~level[22]) | (level[26] & ~level[30]);
    assign gray_d[0] = (level[1] & ~level[3]) | (level[5] & ~level[7])
                     | (level[9] & ~level[11]) | (level[13] & ~level[15])
                     | (level[17] & ~level[19]) | (level[21] & ~level[23])
                     | (level[25] & ~level[27]) | (level[29] & ~level[31]);

    // GRAY REGISTER
    // Gray is registered before the XOR chain so that a late tap 16 moves one Gray bit
    // in one cycle and never reaches the lower binary bits through the chain.
    always_ff @(posedge clk) begin
        if (!rst_n)
            gray_q <= '0;
        else
            gray_q <= gray_d;
    end

    // GRAY TO BINARY
    for (genvar i = 0; i < 5; i++) begin : gray_to_binary
        assign binary[i] = ^gray_q[4:i];
    end

    // OUTPUT REGISTER
    always_ff @(posedge clk) begin
        if (!rst_n)
            code <= '0;
        else
            code <= binary;
    end

endmodule
