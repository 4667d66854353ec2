// ============================================================================
// ipcalm_block.v      routed block of every ipcalm row cell
// ============================================================================

// Eight input pairs each pass through a chain of five buffers to an output
// pair. In chain 0 an AND2 between the third and fourth buffers gates the
// chain with the third stage of chain 1. Supplies and VBN are not ports of the cells here, because the power
// scripts connect them by pin name. Taps and fill cells are placed by the
// flow.

module ipcalm_block (
    input  wire in0,  in0_n,
    input  wire in1,  in1_n,
    input  wire in2,  in2_n,
    input  wire in3,  in3_n,
    input  wire in4,  in4_n,
    input  wire in5,  in5_n,
    input  wire in6,  in6_n,
    input  wire in7,  in7_n,
    output wire out0, out0_n,
    output wire out1, out1_n,
    output wire out2, out2_n,
    output wire out3, out3_n,
    output wire out4, out4_n,
    output wire out5, out5_n,
    output wire out6, out6_n,
    output wire out7, out7_n
);

// ----------------------------------------------------------------------------
// Bias
// ----------------------------------------------------------------------------

ipcalm_rbias_1 bias ();

// ----------------------------------------------------------------------------
// Chain 0
// ----------------------------------------------------------------------------

wire [3:0] c0, c0_n;
wire       g0, g0_n;

ipcalm_buf_1 chain0_0 (.A(in0    ), .A_N(in0_n    ), .Y(c0[0]  ), .Y_N(c0_n[0]  ));
ipcalm_buf_1 chain0_1 (.A(c0[0]  ), .A_N(c0_n[0]  ), .Y(c0[1]  ), .Y_N(c0_n[1]  ));
ipcalm_buf_1 chain0_2 (.A(c0[1]  ), .A_N(c0_n[1]  ), .Y(c0[2]  ), .Y_N(c0_n[2]  ));
ipcalm_and2_1 gate0  (.A(c0[2]  ), .A_N(c0_n[2]  ), .B(c1[2]  ), .B_N(c1_n[2]  ), .Y(g0     ), .Y_N(g0_n     ));
ipcalm_buf_1 chain0_3 (.A(g0     ), .A_N(g0_n     ), .Y(c0[3]  ), .Y_N(c0_n[3]  ));
ipcalm_buf_1 chain0_4 (.A(c0[3]  ), .A_N(c0_n[3]  ), .Y(out0   ), .Y_N(out0_n   ));

// ----------------------------------------------------------------------------
// Chain 1
// ----------------------------------------------------------------------------

wire [3:0] c1, c1_n;

ipcalm_buf_1 chain1_0 (.A(in1    ), .A_N(in1_n    ), .Y(c1[0]  ), .Y_N(c1_n[0]  ));
ipcalm_buf_1 chain1_1 (.A(c1[0]  ), .A_N(c1_n[0]  ), .Y(c1[1]  ), .Y_N(c1_n[1]  ));
ipcalm_buf_1 chain1_2 (.A(c1[1]  ), .A_N(c1_n[1]  ), .Y(c1[2]  ), .Y_N(c1_n[2]  ));
ipcalm_buf_1 chain1_3 (.A(c1[2]  ), .A_N(c1_n[2]  ), .Y(c1[3]  ), .Y_N(c1_n[3]  ));
ipcalm_buf_1 chain1_4 (.A(c1[3]  ), .A_N(c1_n[3]  ), .Y(out1   ), .Y_N(out1_n   ));

// ----------------------------------------------------------------------------
// Chain 2
// ----------------------------------------------------------------------------

wire [3:0] c2, c2_n;

ipcalm_buf_1 chain2_0 (.A(in2    ), .A_N(in2_n    ), .Y(c2[0]  ), .Y_N(c2_n[0]  ));
ipcalm_buf_1 chain2_1 (.A(c2[0]  ), .A_N(c2_n[0]  ), .Y(c2[1]  ), .Y_N(c2_n[1]  ));
ipcalm_buf_1 chain2_2 (.A(c2[1]  ), .A_N(c2_n[1]  ), .Y(c2[2]  ), .Y_N(c2_n[2]  ));
ipcalm_buf_1 chain2_3 (.A(c2[2]  ), .A_N(c2_n[2]  ), .Y(c2[3]  ), .Y_N(c2_n[3]  ));
ipcalm_buf_1 chain2_4 (.A(c2[3]  ), .A_N(c2_n[3]  ), .Y(out2   ), .Y_N(out2_n   ));

// ----------------------------------------------------------------------------
// Chain 3
// ----------------------------------------------------------------------------

wire [3:0] c3, c3_n;

ipcalm_buf_1 chain3_0 (.A(in3    ), .A_N(in3_n    ), .Y(c3[0]  ), .Y_N(c3_n[0]  ));
ipcalm_buf_1 chain3_1 (.A(c3[0]  ), .A_N(c3_n[0]  ), .Y(c3[1]  ), .Y_N(c3_n[1]  ));
ipcalm_buf_1 chain3_2 (.A(c3[1]  ), .A_N(c3_n[1]  ), .Y(c3[2]  ), .Y_N(c3_n[2]  ));
ipcalm_buf_1 chain3_3 (.A(c3[2]  ), .A_N(c3_n[2]  ), .Y(c3[3]  ), .Y_N(c3_n[3]  ));
ipcalm_buf_1 chain3_4 (.A(c3[3]  ), .A_N(c3_n[3]  ), .Y(out3   ), .Y_N(out3_n   ));

// ----------------------------------------------------------------------------
// Chain 4
// ----------------------------------------------------------------------------

wire [3:0] c4, c4_n;

ipcalm_buf_1 chain4_0 (.A(in4    ), .A_N(in4_n    ), .Y(c4[0]  ), .Y_N(c4_n[0]  ));
ipcalm_buf_1 chain4_1 (.A(c4[0]  ), .A_N(c4_n[0]  ), .Y(c4[1]  ), .Y_N(c4_n[1]  ));
ipcalm_buf_1 chain4_2 (.A(c4[1]  ), .A_N(c4_n[1]  ), .Y(c4[2]  ), .Y_N(c4_n[2]  ));
ipcalm_buf_1 chain4_3 (.A(c4[2]  ), .A_N(c4_n[2]  ), .Y(c4[3]  ), .Y_N(c4_n[3]  ));
ipcalm_buf_1 chain4_4 (.A(c4[3]  ), .A_N(c4_n[3]  ), .Y(out4   ), .Y_N(out4_n   ));

// ----------------------------------------------------------------------------
// Chain 5
// ----------------------------------------------------------------------------

wire [3:0] c5, c5_n;

ipcalm_buf_1 chain5_0 (.A(in5    ), .A_N(in5_n    ), .Y(c5[0]  ), .Y_N(c5_n[0]  ));
ipcalm_buf_1 chain5_1 (.A(c5[0]  ), .A_N(c5_n[0]  ), .Y(c5[1]  ), .Y_N(c5_n[1]  ));
ipcalm_buf_1 chain5_2 (.A(c5[1]  ), .A_N(c5_n[1]  ), .Y(c5[2]  ), .Y_N(c5_n[2]  ));
ipcalm_buf_1 chain5_3 (.A(c5[2]  ), .A_N(c5_n[2]  ), .Y(c5[3]  ), .Y_N(c5_n[3]  ));
ipcalm_buf_1 chain5_4 (.A(c5[3]  ), .A_N(c5_n[3]  ), .Y(out5   ), .Y_N(out5_n   ));

// ----------------------------------------------------------------------------
// Chain 6
// ----------------------------------------------------------------------------

wire [3:0] c6, c6_n;

ipcalm_buf_1 chain6_0 (.A(in6    ), .A_N(in6_n    ), .Y(c6[0]  ), .Y_N(c6_n[0]  ));
ipcalm_buf_1 chain6_1 (.A(c6[0]  ), .A_N(c6_n[0]  ), .Y(c6[1]  ), .Y_N(c6_n[1]  ));
ipcalm_buf_1 chain6_2 (.A(c6[1]  ), .A_N(c6_n[1]  ), .Y(c6[2]  ), .Y_N(c6_n[2]  ));
ipcalm_buf_1 chain6_3 (.A(c6[2]  ), .A_N(c6_n[2]  ), .Y(c6[3]  ), .Y_N(c6_n[3]  ));
ipcalm_buf_1 chain6_4 (.A(c6[3]  ), .A_N(c6_n[3]  ), .Y(out6   ), .Y_N(out6_n   ));

// ----------------------------------------------------------------------------
// Chain 7
// ----------------------------------------------------------------------------

wire [3:0] c7, c7_n;

ipcalm_buf_1 chain7_0 (.A(in7    ), .A_N(in7_n    ), .Y(c7[0]  ), .Y_N(c7_n[0]  ));
ipcalm_buf_1 chain7_1 (.A(c7[0]  ), .A_N(c7_n[0]  ), .Y(c7[1]  ), .Y_N(c7_n[1]  ));
ipcalm_buf_1 chain7_2 (.A(c7[1]  ), .A_N(c7_n[1]  ), .Y(c7[2]  ), .Y_N(c7_n[2]  ));
ipcalm_buf_1 chain7_3 (.A(c7[2]  ), .A_N(c7_n[2]  ), .Y(c7[3]  ), .Y_N(c7_n[3]  ));
ipcalm_buf_1 chain7_4 (.A(c7[3]  ), .A_N(c7_n[3]  ), .Y(out7   ), .Y_N(out7_n   ));

endmodule
