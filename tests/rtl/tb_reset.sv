// Reset test of banlo_selftest in Icarus: with every input driven to a known
// value from time 0, no output bit may be unknown while the reset is held or
// once it is released and a few clocks have run. Two passes: TEST high (the
// sweep's side of the code mux) and TEST low (the PLL's side), each with the
// reset asserted from time 0 and once more asynchronously in mid-run. A bit
// unknown at any check point counts once; the last line is
// `selftest.x_outputs = N`, N of the 16 output bits.
`timescale 1ns/1fs

module tb_reset;

  logic       refclk = 1'b0;
  logic       div16  = 1'b0;
  logic       rst_n;                      // unknown until driven, as at power-up
  logic       test   = 1'b1;
  logic [6:0] pll_code = 7'h55;
  wire  [6:0] code;
  wire        done, pass;
  wire  [6:0] fail_code;

  banlo_selftest dut (
    .refclk(refclk), .rst_n(rst_n), .test(test), .div16(div16),
    .pll_code(pll_code), .code(code), .done(done), .pass(pass),
    .fail_code(fail_code)
  );

  always #15.625 refclk = ~refclk;         // 32 MHz reference
  initial begin
    #0.777;                                // unrelated phase
    forever #3.2 div16 = ~div16;           // 156 MHz, DIV16 at 2.5 GHz
  end

  logic [15:0] outs;
  logic [15:0] x_seen = '0;                // output bits unknown at any check
  int          checks = 0;

  assign outs = {code, done, pass, fail_code};

  task automatic look(input string when);
    logic [15:0] xb;
    for (int i = 0; i < 16; i++) xb[i] = $isunknown(outs[i]);
    x_seen |= xb;
    checks++;
    if (xb != '0) $display("unknown outputs %b %s (code, done, pass, fail_code)", xb, when);
    else $display("ok: outputs known %s: code %0d done %b pass %b fail_code %0d",
                  when, code, done, pass, fail_code);
  endtask

  // The reset is driven low at time 0 from unknown (a falling edge, as a
  // reset held from power-up), and again in mid-run.
  task automatic pass_with(input logic t);
    test = t;
    rst_n = 1'b0;
    #1;
    look($sformatf("as reset asserts, TEST %b", t));
    repeat (3) @(posedge refclk);
    #5;
    look($sformatf("while reset is held, TEST %b", t));
    #7.3;                                  // release off both clock edges
    rst_n = 1'b1;
    repeat (8) @(posedge refclk);
    #5;
    look($sformatf("8 clocks after release, TEST %b", t));
    repeat (200) @(posedge refclk);
    #5;
    look($sformatf("200 clocks after release, TEST %b", t));
    #3.1;                                  // asynchronous assertion mid-run
    rst_n = 1'b0;
    #0.5;
    look($sformatf("0.5 ns after a mid-run reset, TEST %b", t));
    repeat (2) @(posedge refclk);
    #9.9;
    rst_n = 1'b1;
    repeat (8) @(posedge refclk);
    #5;
    look($sformatf("8 clocks after the second release, TEST %b", t));
  endtask

  initial begin
    pass_with(1'b1);
    pass_with(1'b0);
    if (checks != 12) $fatal(1, "tb_reset: %0d checks ran, not 12", checks);
    $display("selftest.x_outputs = %0d", $countones(x_seen));
    $finish;
  end

endmodule
