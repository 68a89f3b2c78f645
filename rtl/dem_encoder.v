// First-order mismatch-shaping tree encoder for the nine-level csdac9 input.

// SIGN STATE
// Two flip-flops hold the running sum of s: zero, and its sign when it is not zero.
module dem_sign_state (
    input  wire clock,
    input  wire reset,
    input  wire odd,
    input  wire random,
    output wire negative
);
    reg zero;
    reg sign;

    // s opposes a nonzero sum, else takes the random bit
    assign negative = zero ? ~random : ~sign;

    always @(posedge clock) begin
        if (reset) begin
            zero <= 1'b1;
            sign <= 1'b0;
        end else begin
            zero <= zero ^ odd;
            sign <= odd ? negative : sign;
        end
    end
endmodule

// THREE-LEVEL SWAP CELL
// Input 0, 1 or 2 as {full, middle}; c_top and c_bottom carry one bit each.
module dem_swap_cell (
    input  wire       clock,
    input  wire       reset,
    input  wire       random,
    input  wire [1:0] x,
    output wire       c_top,
    output wire       c_bottom,
    output wire       odd,
    output wire       negative
);
    assign odd = x[0];

    dem_sign_state state (
        .clock(clock), .reset(reset), .odd(odd), .random(random), .negative(negative)
    );

    assign c_top    = odd ? ~negative : x[1];
    assign c_bottom = odd ?  negative : x[1];
endmodule

// SWITCHING BLOCK
// Splits x into top = (x + s) / 2 and bottom = (x - s) / 2.
module dem_switching_block #(
    parameter WIDTH = 4
) (
    input  wire             clock,
    input  wire             reset,
    input  wire             random,
    input  wire [WIDTH-1:0] x,
    output wire [WIDTH-2:0] top,
    output wire [WIDTH-2:0] bottom,
    output wire             odd,
    output wire             negative
);
    wire [WIDTH-2:0] half;

    assign odd  = x[0];
    assign half = x[WIDTH-1:1];

    dem_sign_state state (
        .clock(clock), .reset(reset), .odd(odd), .random(random), .negative(negative)
    );

    assign top    = half + {{(WIDTH-2){1'b0}}, odd & ~negative};
    assign bottom = half + {{(WIDTH-2){1'b0}}, odd &  negative};
endmodule

// PSEUDORANDOM BITS
// A 23-bit Fibonacci LFSR on x^23 + x^18 + 1, stepped seven bits a clock, so that every
// block takes a new bit of the sequence each cycle and no bit is used twice.
module dem_random (
    input  wire       clock,
    input  wire       reset,
    output wire [6:0] random
);
    localparam [22:0] SEED = 23'h2b5c3d;

    // history[k] holds sequence bit a(n - 1 - k)
    reg [22:0] history;

    genvar j;
    generate
        for (j = 0; j < 7; j = j + 1) begin : step
            assign random[j] = history[17 - j] ^ history[22 - j];
        end
    endgenerate

    always @(posedge clock) begin
        if (reset)
            history <= SEED;
        else
            history <= {history[15:0], random[0], random[1], random[2], random[3],
                        random[4], random[5], random[6]};
    end
endmodule

// TREE
module dem_encoder (
    input  wire       clock,
    input  wire       reset,
    input  wire [3:0] x,
    output wire [8:1] c
);
    wire [6:0] random;
    wire [2:0] upper;
    wire [2:0] lower;
    wire [1:0] pair12;
    wire [1:0] pair34;
    wire [1:0] pair56;
    wire [1:0] pair78;

    dem_random bits (.clock(clock), .reset(reset), .random(random));

    dem_switching_block #(.WIDTH(4)) block18 (
        .clock(clock), .reset(reset), .random(random[0]), .x(x),
        .top(upper), .bottom(lower), .odd(), .negative()
    );
    dem_switching_block #(.WIDTH(3)) block14 (
        .clock(clock), .reset(reset), .random(random[1]), .x(upper),
        .top(pair12), .bottom(pair34), .odd(), .negative()
    );
    dem_switching_block #(.WIDTH(3)) block58 (
        .clock(clock), .reset(reset), .random(random[2]), .x(lower),
        .top(pair56), .bottom(pair78), .odd(), .negative()
    );
    dem_swap_cell block12 (
        .clock(clock), .reset(reset), .random(random[3]), .x(pair12),
        .c_top(c[1]), .c_bottom(c[2]), .odd(), .negative()
    );
    dem_swap_cell block34 (
        .clock(clock), .reset(reset), .random(random[4]), .x(pair34),
        .c_top(c[3]), .c_bottom(c[4]), .odd(), .negative()
    );
    dem_swap_cell block56 (
        .clock(clock), .reset(reset), .random(random[5]), .x(pair56),
        .c_top(c[5]), .c_bottom(c[6]), .odd(), .negative()
    );
    dem_swap_cell block78 (
        .clock(clock), .reset(reset), .random(random[6]), .x(pair78),
        .c_top(c[7]), .c_bottom(c[8]), .odd(), .negative()
    );
endmodule
