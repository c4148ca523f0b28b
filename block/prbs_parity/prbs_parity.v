// PRBS7 and parity trees

module prbs_parity (
  input  clk,
  input  rst,
  output prbs,
  output parity_kim22_n,
  output parity_xor2_n,
  output parity_kk14_n,
  output parity_kn17_n,
  output parity_kim19_n,
  output parity_xor2tg_n
);

  wire       reset_n;
  wire [6:0] state;
  wire       feedback;
  wire [6:0] state_tree;
  wire       feedback_tree;
  wire [3:0] kim22_level1;
  wire [3:0] kim22_level1_restored;
  wire [1:0] kim22_level2;
  wire [1:0] kim22_level2_restored;
  wire       kim22_parity;
  wire       kim22_parity_qn;
  wire [3:0] kk14_level1;
  wire [3:0] kk14_level1_restored;
  wire [1:0] kk14_level2;
  wire [1:0] kk14_level2_restored;
  wire       kk14_parity_degraded;
  wire       kk14_parity;
  wire       kk14_parity_qn;
  wire [3:0] kn17_level1;
  wire [1:0] kn17_level2;
  wire       kn17_parity;
  wire       kn17_parity_qn;
  wire [3:0] kim19_level1;
  wire [3:0] kim19_level1_restored;
  wire [1:0] kim19_level2;
  wire [1:0] kim19_level2_restored;
  wire       kim19_parity;
  wire       kim19_parity_qn;
  wire [3:0] xor2tg_level1;
  wire [3:0] xor2tg_level1_restored;
  wire [1:0] xor2tg_level2;
  wire [1:0] xor2tg_level2_restored;
  wire       xor2tg_parity;
  wire       xor2tg_parity_qn;
  wire [3:0] xor2_level1;
  wire [1:0] xor2_level2;
  wire       xor2_parity;
  wire       xor2_parity_qn;

  // reset driver
  xk_inv_4 reset_driver (.A(rst), .Y(reset_n));

  // PRBS7 register, x^7 + x^6 + 1
  // XNOR feedback, because reset clears every flop and XOR feedback would then stay at zero.
  // The lock-up state of XNOR feedback is all ones, which reset never loads.
  xk_xorxnor2_kim22_1 feedback_gate (.A(state[6]), .B(state[5]), .X(), .XN(feedback));

  sg13g2_dfrbp_1 state_0 (.CLK(clk), .D(feedback), .RESET_B(reset_n), .Q(state[0]), .Q_N());
  sg13g2_dfrbp_1 state_1 (.CLK(clk), .D(state[0]), .RESET_B(reset_n), .Q(state[1]), .Q_N());
  sg13g2_dfrbp_1 state_2 (.CLK(clk), .D(state[1]), .RESET_B(reset_n), .Q(state[2]), .Q_N());
  sg13g2_dfrbp_1 state_3 (.CLK(clk), .D(state[2]), .RESET_B(reset_n), .Q(state[3]), .Q_N());
  sg13g2_dfrbp_1 state_4 (.CLK(clk), .D(state[3]), .RESET_B(reset_n), .Q(state[4]), .Q_N());
  sg13g2_dfrbp_1 state_5 (.CLK(clk), .D(state[4]), .RESET_B(reset_n), .Q(state[5]), .Q_N());
  sg13g2_dfrbp_1 state_6 (.CLK(clk), .D(state[5]), .RESET_B(reset_n), .Q(state[6]), .Q_N());

  assign prbs = state[6];

  // tree inputs
  // Each state bit and the feedback feed one input of every tree, so a kit buffer drives
  // the trees and the flip-flops keep their own nets.
  sg13g2_buf_4 state_fanout_0 (.A(state[0]), .X(state_tree[0]));
  sg13g2_buf_4 state_fanout_1 (.A(state[1]), .X(state_tree[1]));
  sg13g2_buf_4 state_fanout_2 (.A(state[2]), .X(state_tree[2]));
  sg13g2_buf_4 state_fanout_3 (.A(state[3]), .X(state_tree[3]));
  sg13g2_buf_4 state_fanout_4 (.A(state[4]), .X(state_tree[4]));
  sg13g2_buf_4 state_fanout_5 (.A(state[5]), .X(state_tree[5]));
  sg13g2_buf_4 state_fanout_6 (.A(state[6]), .X(state_tree[6]));
  sg13g2_buf_4 feedback_fanout (.A(feedback), .X(feedback_tree));

  // parity tree of xk_xorxnor2_kim22_1
  // X is pass-driven, so an A or B pin carries up to X's max_capacitance beyond its own
  // capacitance, and one X cannot drive the next level within its own limit. A kit buffer
  // restores each X before the next level.
  xk_xorxnor2_kim22_1 kim22_tree_0 (.A(state_tree[0]), .B(state_tree[1]), .X(kim22_level1[0]), .XN());
  xk_xorxnor2_kim22_1 kim22_tree_1 (.A(state_tree[2]), .B(state_tree[3]), .X(kim22_level1[1]), .XN());
  xk_xorxnor2_kim22_1 kim22_tree_2 (.A(state_tree[4]), .B(state_tree[5]), .X(kim22_level1[2]), .XN());
  xk_xorxnor2_kim22_1 kim22_tree_3 (.A(state_tree[6]), .B(feedback_tree), .X(kim22_level1[3]), .XN());
  sg13g2_buf_1 kim22_restore_0 (.A(kim22_level1[0]), .X(kim22_level1_restored[0]));
  sg13g2_buf_1 kim22_restore_1 (.A(kim22_level1[1]), .X(kim22_level1_restored[1]));
  sg13g2_buf_1 kim22_restore_2 (.A(kim22_level1[2]), .X(kim22_level1_restored[2]));
  sg13g2_buf_1 kim22_restore_3 (.A(kim22_level1[3]), .X(kim22_level1_restored[3]));
  xk_xorxnor2_kim22_1 kim22_tree_4 (.A(kim22_level1_restored[0]), .B(kim22_level1_restored[1]), .X(kim22_level2[0]), .XN());
  xk_xorxnor2_kim22_1 kim22_tree_5 (.A(kim22_level1_restored[2]), .B(kim22_level1_restored[3]), .X(kim22_level2[1]), .XN());
  sg13g2_buf_1 kim22_restore_4 (.A(kim22_level2[0]), .X(kim22_level2_restored[0]));
  sg13g2_buf_1 kim22_restore_5 (.A(kim22_level2[1]), .X(kim22_level2_restored[1]));
  xk_xorxnor2_kim22_1 kim22_tree_6 (.A(kim22_level2_restored[0]), .B(kim22_level2_restored[1]), .X(kim22_parity), .XN());

  // parity tree of xk_xor2_1
  xk_xor2_1 xor2_tree_0 (.A(state_tree[0]), .B(state_tree[1]), .X(xor2_level1[0]));
  xk_xor2_1 xor2_tree_1 (.A(state_tree[2]), .B(state_tree[3]), .X(xor2_level1[1]));
  xk_xor2_1 xor2_tree_2 (.A(state_tree[4]), .B(state_tree[5]), .X(xor2_level1[2]));
  xk_xor2_1 xor2_tree_3 (.A(state_tree[6]), .B(feedback_tree), .X(xor2_level1[3]));
  xk_xor2_1 xor2_tree_4 (.A(xor2_level1[0]), .B(xor2_level1[1]), .X(xor2_level2[0]));
  xk_xor2_1 xor2_tree_5 (.A(xor2_level1[2]), .B(xor2_level1[3]), .X(xor2_level2[1]));
  xk_xor2_1 xor2_tree_6 (.A(xor2_level2[0]), .B(xor2_level2[1]), .X(xor2_parity));

  // parity tree of xk_xorxnor2_kk14_1
  // X is pass-driven, so a kit buffer restores it between levels.
  xk_xorxnor2_kk14_1 kk14_tree_0 (.A(state_tree[0]), .B(state_tree[1]), .X(kk14_level1[0]), .XN());
  xk_xorxnor2_kk14_1 kk14_tree_1 (.A(state_tree[2]), .B(state_tree[3]), .X(kk14_level1[1]), .XN());
  xk_xorxnor2_kk14_1 kk14_tree_2 (.A(state_tree[4]), .B(state_tree[5]), .X(kk14_level1[2]), .XN());
  xk_xorxnor2_kk14_1 kk14_tree_3 (.A(state_tree[6]), .B(feedback_tree), .X(kk14_level1[3]), .XN());
  sg13g2_buf_1 kk14_restore_0 (.A(kk14_level1[0]), .X(kk14_level1_restored[0]));
  sg13g2_buf_1 kk14_restore_1 (.A(kk14_level1[1]), .X(kk14_level1_restored[1]));
  sg13g2_buf_1 kk14_restore_2 (.A(kk14_level1[2]), .X(kk14_level1_restored[2]));
  sg13g2_buf_1 kk14_restore_3 (.A(kk14_level1[3]), .X(kk14_level1_restored[3]));
  xk_xorxnor2_kk14_1 kk14_tree_4 (.A(kk14_level1_restored[0]), .B(kk14_level1_restored[1]), .X(kk14_level2[0]), .XN());
  xk_xorxnor2_kk14_1 kk14_tree_5 (.A(kk14_level1_restored[2]), .B(kk14_level1_restored[3]), .X(kk14_level2[1]), .XN());
  sg13g2_buf_1 kk14_restore_4 (.A(kk14_level2[0]), .X(kk14_level2_restored[0]));
  sg13g2_buf_1 kk14_restore_5 (.A(kk14_level2[1]), .X(kk14_level2_restored[1]));
  xk_xorxnor2_kk14_1 kk14_tree_6 (.A(kk14_level2_restored[0]), .B(kk14_level2_restored[1]), .X(kk14_parity_degraded), .XN());
  // the last X is restored too, because its degraded high needs a far longer setup than the
  // flip-flop's Liberty gives
  sg13g2_buf_1 kk14_restore_6 (.A(kk14_parity_degraded), .X(kk14_parity));

  // parity tree of xk_xorxnor2_kn17_1
  // X is the output inverter of the pass-driven XN node and drives the next level.
  xk_xorxnor2_kn17_1 kn17_tree_0 (.A(state_tree[0]), .B(state_tree[1]), .X(kn17_level1[0]), .XN());
  xk_xorxnor2_kn17_1 kn17_tree_1 (.A(state_tree[2]), .B(state_tree[3]), .X(kn17_level1[1]), .XN());
  xk_xorxnor2_kn17_1 kn17_tree_2 (.A(state_tree[4]), .B(state_tree[5]), .X(kn17_level1[2]), .XN());
  xk_xorxnor2_kn17_1 kn17_tree_3 (.A(state_tree[6]), .B(feedback_tree), .X(kn17_level1[3]), .XN());
  xk_xorxnor2_kn17_1 kn17_tree_4 (.A(kn17_level1[0]), .B(kn17_level1[1]), .X(kn17_level2[0]), .XN());
  xk_xorxnor2_kn17_1 kn17_tree_5 (.A(kn17_level1[2]), .B(kn17_level1[3]), .X(kn17_level2[1]), .XN());
  xk_xorxnor2_kn17_1 kn17_tree_6 (.A(kn17_level2[0]), .B(kn17_level2[1]), .X(kn17_parity), .XN());

  // parity tree of xk_xorxnor2_kim19_1
  // X falls slowly at AB = 11, and a kit buffer restores it between levels.
  xk_xorxnor2_kim19_1 kim19_tree_0 (.A(state_tree[0]), .B(state_tree[1]), .X(kim19_level1[0]), .XN());
  xk_xorxnor2_kim19_1 kim19_tree_1 (.A(state_tree[2]), .B(state_tree[3]), .X(kim19_level1[1]), .XN());
  xk_xorxnor2_kim19_1 kim19_tree_2 (.A(state_tree[4]), .B(state_tree[5]), .X(kim19_level1[2]), .XN());
  xk_xorxnor2_kim19_1 kim19_tree_3 (.A(state_tree[6]), .B(feedback_tree), .X(kim19_level1[3]), .XN());
  sg13g2_buf_1 kim19_restore_0 (.A(kim19_level1[0]), .X(kim19_level1_restored[0]));
  sg13g2_buf_1 kim19_restore_1 (.A(kim19_level1[1]), .X(kim19_level1_restored[1]));
  sg13g2_buf_1 kim19_restore_2 (.A(kim19_level1[2]), .X(kim19_level1_restored[2]));
  sg13g2_buf_1 kim19_restore_3 (.A(kim19_level1[3]), .X(kim19_level1_restored[3]));
  xk_xorxnor2_kim19_1 kim19_tree_4 (.A(kim19_level1_restored[0]), .B(kim19_level1_restored[1]), .X(kim19_level2[0]), .XN());
  xk_xorxnor2_kim19_1 kim19_tree_5 (.A(kim19_level1_restored[2]), .B(kim19_level1_restored[3]), .X(kim19_level2[1]), .XN());
  sg13g2_buf_1 kim19_restore_4 (.A(kim19_level2[0]), .X(kim19_level2_restored[0]));
  sg13g2_buf_1 kim19_restore_5 (.A(kim19_level2[1]), .X(kim19_level2_restored[1]));
  xk_xorxnor2_kim19_1 kim19_tree_6 (.A(kim19_level2_restored[0]), .B(kim19_level2_restored[1]), .X(kim19_parity), .XN());

  // parity tree of xk_xor2tg_1
  // X is pass-driven, so a kit buffer restores it between levels.
  xk_xor2tg_1 xor2tg_tree_0 (.A(state_tree[0]), .B(state_tree[1]), .X(xor2tg_level1[0]));
  xk_xor2tg_1 xor2tg_tree_1 (.A(state_tree[2]), .B(state_tree[3]), .X(xor2tg_level1[1]));
  xk_xor2tg_1 xor2tg_tree_2 (.A(state_tree[4]), .B(state_tree[5]), .X(xor2tg_level1[2]));
  xk_xor2tg_1 xor2tg_tree_3 (.A(state_tree[6]), .B(feedback_tree), .X(xor2tg_level1[3]));
  sg13g2_buf_1 xor2tg_restore_0 (.A(xor2tg_level1[0]), .X(xor2tg_level1_restored[0]));
  sg13g2_buf_1 xor2tg_restore_1 (.A(xor2tg_level1[1]), .X(xor2tg_level1_restored[1]));
  sg13g2_buf_1 xor2tg_restore_2 (.A(xor2tg_level1[2]), .X(xor2tg_level1_restored[2]));
  sg13g2_buf_1 xor2tg_restore_3 (.A(xor2tg_level1[3]), .X(xor2tg_level1_restored[3]));
  xk_xor2tg_1 xor2tg_tree_4 (.A(xor2tg_level1_restored[0]), .B(xor2tg_level1_restored[1]), .X(xor2tg_level2[0]));
  xk_xor2tg_1 xor2tg_tree_5 (.A(xor2tg_level1_restored[2]), .B(xor2tg_level1_restored[3]), .X(xor2tg_level2[1]));
  sg13g2_buf_1 xor2tg_restore_4 (.A(xor2tg_level2[0]), .X(xor2tg_level2_restored[0]));
  sg13g2_buf_1 xor2tg_restore_5 (.A(xor2tg_level2[1]), .X(xor2tg_level2_restored[1]));
  xk_xor2tg_1 xor2tg_tree_6 (.A(xor2tg_level2_restored[0]), .B(xor2tg_level2_restored[1]), .X(xor2tg_parity));

  // parity registers and output drivers
  // Each parity port carries the inverted parity, taken from the flip-flop's Q_N.
  sg13g2_dfrbp_1 kim22_parity_reg (.CLK(clk), .D(kim22_parity), .RESET_B(reset_n), .Q(), .Q_N(kim22_parity_qn));
  sg13g2_dfrbp_1 xor2_parity_reg (.CLK(clk), .D(xor2_parity), .RESET_B(reset_n), .Q(), .Q_N(xor2_parity_qn));
  sg13g2_dfrbp_1 kk14_parity_reg (.CLK(clk), .D(kk14_parity), .RESET_B(reset_n), .Q(), .Q_N(kk14_parity_qn));
  sg13g2_dfrbp_1 kn17_parity_reg (.CLK(clk), .D(kn17_parity), .RESET_B(reset_n), .Q(), .Q_N(kn17_parity_qn));
  sg13g2_dfrbp_1 kim19_parity_reg (.CLK(clk), .D(kim19_parity), .RESET_B(reset_n), .Q(), .Q_N(kim19_parity_qn));
  sg13g2_dfrbp_1 xor2tg_parity_reg (.CLK(clk), .D(xor2tg_parity), .RESET_B(reset_n), .Q(), .Q_N(xor2tg_parity_qn));
  xk_buf_4 kim22_parity_driver (.A(kim22_parity_qn), .X(parity_kim22_n));
  xk_buf_4 xor2_parity_driver (.A(xor2_parity_qn), .X(parity_xor2_n));
  xk_buf_4 kk14_parity_driver (.A(kk14_parity_qn), .X(parity_kk14_n));
  xk_buf_4 kn17_parity_driver (.A(kn17_parity_qn), .X(parity_kn17_n));
  xk_buf_4 kim19_parity_driver (.A(kim19_parity_qn), .X(parity_kim19_n));
  xk_buf_4 xor2tg_parity_driver (.A(xor2tg_parity_qn), .X(parity_xor2tg_n));

  // fill cells
  (* keep *) xk_fill_1 fill_0 ();
  (* keep *) xk_fill_1 fill_1 ();
  (* keep *) xk_fill_1 fill_2 ();
  (* keep *) xk_fill_1 fill_3 ();

endmodule
