// ----------------------------------------------------------------------------
// th22_tb.v: hysteresis sequence of the th22 view
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module th22_tb;
    reg  A, B;
    wire Z;

    th22 dut (.A(A), .B(B), .Z(Z));

    // Each step prints Z one nanosecond after the inputs change, well past
    // the specify delays. The early sample falls inside the B rise delay.
    initial begin
        A = 1'b0;
        B = 1'b0;
        #1   $display("null Z=%b", Z);
        A = 1'b1;
        #1   $display("a_only Z=%b", Z);
        B = 1'b1;
        #0.05 $display("set_early Z=%b", Z);
        #0.95 $display("set Z=%b", Z);
        A = 1'b0;
        #1   $display("hold Z=%b", Z);
        B = 1'b0;
        #1   $display("reset Z=%b", Z);
        $finish;
    end
endmodule
