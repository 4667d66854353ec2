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

   // path delays, written by char/specify.py from ipcalm_typ_1p20V_25C.lib
   // at an input transition of 0.06 ns and a load of 0.005 pF
   specify
      (A => Y) = (0.060, 0.055);
      (A_N => Y) = (0.060, 0.055);
      (B => Y) = (0.084, 0.080);
      (B_N => Y) = (0.084, 0.080);
      (A => Y_N) = (0.043, 0.044);
      (A_N => Y_N) = (0.043, 0.044);
      (B => Y_N) = (0.073, 0.078);
      (B_N => Y_N) = (0.073, 0.078);
   endspecify

endmodule
`endcelldefine
