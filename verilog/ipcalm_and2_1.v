// ============================================================================
// ipcalm_and2_1.v     CML AND2 and NAND2, function model
// ============================================================================

`timescale 1ns/1ps
`celldefine
module ipcalm_and2_1 (A, A_N, B, B_N, Y, Y_N, VBN);

   input  A, A_N, B, B_N;
   output Y, Y_N;
   input  VBN;    // bias, no part of the function

   // Both outputs are x unless both pairs are legal, which also covers an
   // x or z on any side.
   wire legal = (A ^ A_N) & (B ^ B_N);

   assign Y   = (legal === 1'b1) ?   A & B  : 1'bx;
   assign Y_N = (legal === 1'b1) ? ~(A & B) : 1'bx;

endmodule
`endcelldefine
