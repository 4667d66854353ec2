// ============================================================================
// buf_chain.v         two buffers in a chain, for the power test
// ============================================================================

module chain (a, a_n, y, y_n, vbn);
  input a, a_n; output y, y_n; input vbn;
  wire d1, d1_n;
  ipcalm_buf_1 u1 (.A(a), .A_N(a_n), .Y(d1), .Y_N(d1_n), .VBN(vbn));
  ipcalm_buf_1 u2 (.A(d1), .A_N(d1_n), .Y(y), .Y_N(y_n), .VBN(vbn));
endmodule
