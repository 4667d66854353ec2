// ============================================================================
// ipcalm_buf_1.v      CML buffer and inverter, function model
// ============================================================================

`timescale 1ns/1ps
`celldefine
module ipcalm_buf_1 (A, A_N, Y, Y_N, VBN);

   input  A, A_N;
   output Y, Y_N;
   input  VBN;    // bias, no part of the function

   // A pair is legal only when its two sides differ. Both outputs are x for
   // equal sides and for an x or z on either side.
   wire legal = A ^ A_N;

   assign Y   = (legal === 1'b1) ?  A : 1'bx;
   assign Y_N = (legal === 1'b1) ? ~A : 1'bx;

   // path delays, written by char/specify.py from ipcalm_typ_1p20V_25C.lib
   // at an input transition of 0.06 ns and a load of 0.005 pF
   specify
      (A => Y) = (0.031, 0.032);
      (A_N => Y) = (0.031, 0.032);
      (A => Y_N) = (0.031, 0.032);
      (A_N => Y_N) = (0.031, 0.032);
   endspecify

endmodule
`endcelldefine
