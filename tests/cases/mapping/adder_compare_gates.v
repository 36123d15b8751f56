// adder_compare by hand in kit cells, for the vector comparison's own tests
module adder_compare(a, b, carry_in, sum, carry_out, less, equal);
  input [3:0] a;
  input [3:0] b;
  input carry_in;
  output [3:0] sum;
  output carry_out;
  output less;
  output equal;
  wire [4:0] carry;
  wire [4:0] borrow;
  wire [3:0] not_a;
  wire [3:0] same;

  assign carry[0] = carry_in;
  assign carry_out = carry[4];
  assign borrow[0] = 1'b0;
  assign less = borrow[4];

  sky130_fd_sc_hd__xor3_1 sum_0 (.A(a[0]), .B(b[0]), .C(carry[0]), .X(sum[0]));
  sky130_fd_sc_hd__maj3_1 carry_0 (.A(a[0]), .B(b[0]), .C(carry[0]), .X(carry[1]));
  sky130_fd_sc_hd__inv_1 invert_0 (.A(a[0]), .Y(not_a[0]));
  sky130_fd_sc_hd__maj3_1 borrow_0 (.A(not_a[0]), .B(b[0]), .C(borrow[0]), .X(borrow[1]));
  sky130_fd_sc_hd__xnor2_1 same_0 (.A(a[0]), .B(b[0]), .Y(same[0]));
  sky130_fd_sc_hd__xor3_1 sum_1 (.A(a[1]), .B(b[1]), .C(carry[1]), .X(sum[1]));
  sky130_fd_sc_hd__maj3_1 carry_1 (.A(a[1]), .B(b[1]), .C(carry[1]), .X(carry[2]));
  sky130_fd_sc_hd__inv_1 invert_1 (.A(a[1]), .Y(not_a[1]));
  sky130_fd_sc_hd__maj3_1 borrow_1 (.A(not_a[1]), .B(b[1]), .C(borrow[1]), .X(borrow[2]));
  sky130_fd_sc_hd__xnor2_1 same_1 (.A(a[1]), .B(b[1]), .Y(same[1]));
  sky130_fd_sc_hd__xor3_1 sum_2 (.A(a[2]), .B(b[2]), .C(carry[2]), .X(sum[2]));
  sky130_fd_sc_hd__maj3_1 carry_2 (.A(a[2]), .B(b[2]), .C(carry[2]), .X(carry[3]));
  sky130_fd_sc_hd__inv_1 invert_2 (.A(a[2]), .Y(not_a[2]));
  sky130_fd_sc_hd__maj3_1 borrow_2 (.A(not_a[2]), .B(b[2]), .C(borrow[2]), .X(borrow[3]));
  sky130_fd_sc_hd__xnor2_1 same_2 (.A(a[2]), .B(b[2]), .Y(same[2]));
  sky130_fd_sc_hd__xor3_1 sum_3 (.A(a[3]), .B(b[3]), .C(carry[3]), .X(sum[3]));
  sky130_fd_sc_hd__maj3_1 carry_3 (.A(a[3]), .B(b[3]), .C(carry[3]), .X(carry[4]));
  sky130_fd_sc_hd__inv_1 invert_3 (.A(a[3]), .Y(not_a[3]));
  sky130_fd_sc_hd__maj3_1 borrow_3 (.A(not_a[3]), .B(b[3]), .C(borrow[3]), .X(borrow[4]));
  sky130_fd_sc_hd__xnor2_1 same_3 (.A(a[3]), .B(b[3]), .Y(same[3]));
  sky130_fd_sc_hd__and4_1 equal_0 (.A(same[0]), .B(same[1]), .C(same[2]), .D(same[3]), .X(equal));
endmodule
