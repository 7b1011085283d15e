// ----------------------------------------------------------------------------
// th34w2_tb.v: set and go-to-null sequence of the th34w2 view
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module th34w2_tb;
    reg  A, B, C, D;
    wire Z;

    th34w2 dut (.A(A), .B(B), .C(C), .D(D), .Z(Z));

    initial begin
        {A, B, C, D} = 4'b0000;
        #1 $display("null Z=%b", Z);

        // A alone weighs 2, below the threshold of 3
        A = 1'b1;
        #1 $display("a_only Z=%b", Z);
        A = 1'b0;
        #1 $display("a_released Z=%b", Z);

        // A with B sets, and A alone then holds
        A = 1'b1;
        #1 $display("a_again Z=%b", Z);
        B = 1'b1;
        #1 $display("a_b Z=%b", Z);
        B = 1'b0;
        #1 $display("a_held Z=%b", Z);
        A = 1'b0;
        #1 $display("a_b_reset Z=%b", Z);

        // B, C and D set together
        B = 1'b1;
        #1 $display("b_only Z=%b", Z);
        C = 1'b1;
        #1 $display("b_c Z=%b", Z);
        D = 1'b1;
        #1 $display("b_c_d Z=%b", Z);

        // Only the all-low vector resets
        D = 1'b0;
        #1 $display("b_c_held Z=%b", Z);
        C = 1'b0;
        #1 $display("b_held Z=%b", Z);
        B = 1'b0;
        #1 $display("b_c_d_reset Z=%b", Z);
        $finish;
    end
endmodule
