// ---------------------------------------------------------------------------
// map.v  small combinational design for the mapping check
// ---------------------------------------------------------------------------
module map (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y_nand,
    output wire y_gate,
    output wire y_not,
    output wire y_copy
);

    assign y_nand = ~(a & b);
    assign y_gate = ~(~a & b & c);
    assign y_not  = ~c;

    // An output taken straight from an input is left as a wire by ABC, and
    // insbuf places buf_1 on it.
    assign y_copy = b;

endmodule
