// Thermometer and binary decoder for the 6-bit csdac6s input.

module seg_decoder (
    input  wire [5:0] code,
    output wire [7:1] t,
    output wire [2:0] l
);
    wire [2:0] msb;

    assign msb = code[5:3];

    // UNARY UNITS
    // T_i is on when the three MSBs are at least i.
    genvar i;
    generate
        for (i = 1; i <= 7; i = i + 1) begin : unary
            assign t[i] = msb >= i;
        end
    endgenerate

    // BINARY UNITS
    assign l = code[2:0];
endmodule
