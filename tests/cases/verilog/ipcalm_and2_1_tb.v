// ============================================================================
// ipcalm_and2_1_tb.v  input pairs and bias states of the AND2 model
// ============================================================================

`timescale 1ns/10ps
module ipcalm_and2_1_tb;

   reg  a, a_n, b, b_n, vbn;
   wire y, y_n;

   ipcalm_and2_1 dut (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n), .VBN(vbn));

   task apply(input a_value, input a_n_value, input b_value, input b_n_value, input vbn_value);
      begin
         a = a_value;
         a_n = a_n_value;
         b = b_value;
         b_n = b_n_value;
         vbn = vbn_value;
         #1 $display("state A=%b A_N=%b B=%b B_N=%b VBN=%b Y=%b Y_N=%b", a, a_n, b, b_n, vbn, y, y_n);
      end
   endtask

   initial begin
      // legal pairs, bias open and driven
      apply(1'b0, 1'b1, 1'b0, 1'b1, 1'bz);
      apply(1'b1, 1'b0, 1'b0, 1'b1, 1'bz);
      apply(1'b0, 1'b1, 1'b1, 1'b0, 1'bz);
      apply(1'b1, 1'b0, 1'b1, 1'b0, 1'bz);
      apply(1'b1, 1'b0, 1'b1, 1'b0, 1'b0);
      apply(1'b0, 1'b1, 1'b1, 1'b0, 1'b1);

      // an illegal A pair with B at 1 and at 0, an illegal B pair with A at
      // 1 and at 0, and both pairs illegal
      apply(1'b1, 1'b1, 1'b1, 1'b0, 1'bz);
      apply(1'b0, 1'b0, 1'b0, 1'b1, 1'bz);
      apply(1'b1, 1'b0, 1'b0, 1'b0, 1'bz);
      apply(1'b0, 1'b1, 1'b1, 1'b1, 1'bz);
      apply(1'b1, 1'b1, 1'b0, 1'b0, 1'bz);

      // unknown and floating sides
      apply(1'bx, 1'b0, 1'b1, 1'b0, 1'bz);
      apply(1'b1, 1'b0, 1'b1, 1'bx, 1'bz);
      apply(1'b1, 1'b0, 1'bz, 1'b0, 1'bz);
      apply(1'b0, 1'bz, 1'b1, 1'b0, 1'bz);
   end

endmodule
