// 4-bit adder with carry in and carry out, and a comparator of the same operands
module adder_compare (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    output [3:0] sum,
    output       carry_out,
    output       less,
    output       equal
);
    assign {carry_out, sum} = a + b + carry_in;
    assign less = a < b;
    assign equal = a == b;
endmodule
