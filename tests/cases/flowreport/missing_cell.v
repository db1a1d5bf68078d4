module demo (A,
    CLK,
    Y);
 input A;
 input CLK;
 output Y;

 wire n1;
 wire n2;
 wire n3;

 // demo__dff_1 stray (.D(n1)) in a comment is no instance
 demo__inv_1 _1_ (.A(A),
    .Y(n1));
 demo__inv_1 \u$2  (.A(n1),
    .Y(n2));
 demo__dff_1 \Y$_DFF_  (.D(n2),
    .Q(n3),
    .CLK(CLK));
 demo__buf_2 input1 (.A(n3),
    .X(Y));
 demo__buf_2 output2 (.A(n3),
    .X());
 demo__fill_1 output3 (.A(n3),
    .X());
endmodule
