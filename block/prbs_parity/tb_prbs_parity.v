// PRBS and parity testbench
`timescale 1ns / 1ps

module tb_prbs_parity;

  localparam real PERIOD = 10.0;
  localparam integer CYCLES = 3 * 127;

  reg  clk = 1'b0;
  reg  rst = 1'b1;
  wire prbs;
  wire parity_kim22_n;
  wire parity_xor2_n;
  wire parity_kk14_n;
  wire parity_kn17_n;
  wire parity_kim19_n;
  wire parity_xor2tg_n;

  prbs_parity dut (
    .clk(clk),
    .rst(rst),
    .prbs(prbs),
    .parity_kim22_n(parity_kim22_n),
    .parity_xor2_n(parity_xor2_n),
    .parity_kk14_n(parity_kk14_n),
    .parity_kn17_n(parity_kn17_n),
    .parity_kim19_n(parity_kim19_n),
    .parity_xor2tg_n(parity_xor2tg_n)
  );

  always #(PERIOD / 2) clk = ~clk;

  // observe the flops by instance, because routed net names differ from the source
  wire [6:0] state = {dut.state_6.Q, dut.state_5.Q, dut.state_4.Q, dut.state_3.Q,
                      dut.state_2.Q, dut.state_1.Q, dut.state_0.Q};
  wire       feedback = dut.feedback_gate.XN;
  // the inverted parity at the XN output of each dual-output tree's last cell
  wire [3:0] tree_xn = {dut.kim19_tree_6.XN, dut.kn17_tree_6.XN, dut.kk14_tree_6.XN, dut.kim22_tree_6.XN};
  wire [5:0] ports = {parity_xor2tg_n, parity_kim19_n, parity_kn17_n, parity_kk14_n, parity_xor2_n, parity_kim22_n};

  integer errors = 0;
  integer cycle;
  integer first_seen [0:127];
  integer period_found = 0;
  integer distinct = 0;
  integer k;
  reg [6:0] model;
  reg       model_feedback;
  reg       parity_expected;
  reg       parity_valid;

  task fail(input [8*64-1:0] what);
    begin
      errors = errors + 1;
      if (errors <= 20)
        $display("  MISS cycle %0d: %0s (state %b, feedback %b, prbs %b, parity ports %b, tree XN %b)",
                 cycle, what, state, feedback, prbs, ports, tree_xn);
    end
  endtask

  initial begin
    for (k = 0; k < 128; k = k + 1) first_seen[k] = -1;
    cycle = -1;

    // reset
    $display("tb_prbs_parity: reset for 3 cycles");
    repeat (3) @(negedge clk);
    if (state !== 7'b0) fail("state not cleared by reset");
    if (ports !== 6'b111111) fail("parity ports not 1 in reset");
    rst = 1'b0;
    model = 7'b0;
    parity_valid = 1'b0;

    // run and compare with the model at each falling edge
    $display("tb_prbs_parity: running %0d cycles", CYCLES);
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      if (state !== model) fail("state differs from x^7 + x^6 + 1 with XNOR feedback");
      if (prbs !== state[6]) fail("prbs port differs from the last stage");
      model_feedback = ~(model[6] ^ model[5]);
      if (feedback !== model_feedback) fail("feedback is not XNOR of stages 7 and 6");

      // each port carries the inverted registered parity
      if (parity_valid) begin
        if (parity_kim22_n !== ~parity_expected) fail("kim22 tree parity wrong");
        if (parity_xor2_n !== ~parity_expected) fail("xor2 tree parity wrong");
        if (parity_kk14_n !== ~parity_expected) fail("kk14 tree parity wrong");
        if (parity_kn17_n !== ~parity_expected) fail("kn17 tree parity wrong");
        if (parity_kim19_n !== ~parity_expected) fail("kim19 tree parity wrong");
        if (parity_xor2tg_n !== ~parity_expected) fail("xor2tg tree parity wrong");
      end
      parity_expected = ^{state, feedback};

      // the last cell's XN carries the inverted parity of the present state
      if (tree_xn !== {4{~parity_expected}}) fail("XN of a tree's last cell wrong");
      parity_valid = 1'b1;

      if (^state === 1'bx) begin
        fail("state unknown");
      end else if (first_seen[state] < 0) begin
        first_seen[state] = cycle;
        distinct = distinct + 1;
      end else if (period_found == 0) begin
        period_found = cycle - first_seen[state];
        $display("tb_prbs_parity: cycle %0d repeats the state %b of cycle %0d, period %0d",
                 cycle, state, first_seen[state], period_found);
      end
      if (state === 7'h7f) fail("lock-up state reached");

      if (cycle % 32 == 0)
        $display("tb_prbs_parity: cycle %0d state %b parity ports %b, tree XN %b, %0d distinct so far",
                 cycle, state, ports, tree_xn, distinct);

      model = {model[5:0], model_feedback};
      @(negedge clk);
    end

    // verdict
    if (distinct != 127) fail("not 127 distinct states");
    if (period_found != 127) fail("period is not 127");
    $display("tb_prbs_parity: %0d distinct states, period %0d, %0d cycles checked", distinct,
             period_found, CYCLES);
    if (errors == 0) begin
      $display("PASS");
      $finish;
    end else begin
      $display("FAIL: %0d misses", errors);
      $fatal(1, "tb_prbs_parity failed");
    end
  end

endmodule
