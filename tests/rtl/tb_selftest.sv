// Self-checking bench of banlo_selftest around the model's code-to-frequency
// curve. A behavioural DCO with its divide-by-16 toggles DIV16 every 8/f(code)
// (a half period of DIV16), where code is the logic's own D output, so the
// logic closes the loop. The curve is read from +curve=PATH: 128 lines
// "code f_hz" (tests/cases/selftest_curve_tt.txt, written by the model).
// Each case is a copy of that curve with one change; each check that fails
// is counted and named, and the last line is `selftest.failures = N`.
//
// DIV16 runs only while TEST is high (the prescaler is off with TEST low),
// from a phase that is no multiple of the 0.05 ns grid that the 31.25 ns
// reference and a 6.4 ns DIV16 period share, so no DIV16 edge meets a
// reference edge.
//
// Why the flat step sits at 2.5 GHz: a count over a fixed window is the
// window's length in DIV16 periods rounded either way, so two codes of equal
// frequency give counts equal or one apart, and no counter can tell a flat
// step from a one-count rise (that is why the window gives 2.02 counts on
// the smallest allowed step). At 2.5 GHz the 64 us window holds exactly
// 10,000 DIV16 periods of 6.4 ns, so both codes of the flat pair count
// 10,000 whatever the phase: the case then checks the compare itself.
`timescale 1ns/1fs

module tb_selftest;

  localparam real   TREF_NS      = 31.25;        // 32 MHz reference
  localparam int    SETTLE       = 64;           // the logic's settle wait, cycles
  localparam int    WINDOW       = 2048;         // the logic's window, cycles
  localparam real   WINDOW_NS    = WINDOW * TREF_NS;   // 64,000 ns
  localparam real   STEP_MIN_HZ  = 0.50e6;       // smallest step the step_ratio row allows
  localparam real   F_FLAT_HZ    = 2.5e9;        // 10,000 DIV16 periods in the window
  localparam real   F_OFFGRID_HZ = 2.4001234e9;  // 9600.49 counts: off the counting grid
  localparam real   STEP_OFFGRID_HZ = 0.504e6;   // 2.016 counts: walks the window's phase
  localparam int    CYCLE_LIMIT  = 128 * (SETTLE + WINDOW + 200) + 1000;  // sweep bound

  logic       refclk = 1'b0;
  logic       rst_n  = 1'b0;
  logic       test   = 1'b0;
  logic       div16  = 1'b0;
  logic [6:0] pll_code = 7'd0;
  wire  [6:0] code;
  wire        done, pass;
  wire  [6:0] fail_code;

  banlo_selftest dut (
    .refclk(refclk), .rst_n(rst_n), .test(test), .div16(div16),
    .pll_code(pll_code), .code(code), .done(done), .pass(pass),
    .fail_code(fail_code)
  );

  always #(TREF_NS / 2.0) refclk = ~refclk;

  // ------------------------------------------------------------ the curve
  real fbase [0:127];   // as read from the file
  real fcur  [0:127];   // the case in run
  int  failures = 0;
  string curve_path;

  task automatic fail(input string what);
    failures++;
    $display("FAIL: %s", what);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) fail(what);
    else $display("ok:   %s", what);
  endtask

  task automatic read_curve();
    int fd, n, k, r;
    real f;
    if (!$value$plusargs("curve=%s", curve_path))
      $fatal(1, "tb_selftest: no +curve=PATH given");
    fd = $fopen(curve_path, "r");
    if (fd == 0) $fatal(1, "tb_selftest: curve file %s is missing", curve_path);
    n = 0;
    while (n < 128) begin
      r = $fscanf(fd, "%d %f\n", k, f);
      if (r != 2) break;
      if (k != n) $fatal(1, "tb_selftest: %s line %0d holds code %0d", curve_path, n + 1, k);
      if (!(f > 1.0e9 && f < 4.0e9))
        $fatal(1, "tb_selftest: %s code %0d: %g Hz is no DCO frequency", curve_path, k, f);
      fbase[n] = f;
      n++;
    end
    if (n == 128 && $fscanf(fd, "%d %f\n", k, f) > 0)
      $fatal(1, "tb_selftest: %s holds more than 128 values", curve_path);
    $fclose(fd);
    if (n != 128)
      $fatal(1, "tb_selftest: %s holds %0d values, not 128", curve_path, n);
    $display("curve %s: f(0) = %.4f GHz, f(127) = %.4f GHz", curve_path,
             fbase[0] / 1e9, fbase[127] / 1e9);
  endtask

  // ------------------------------------------------- DCO + divide-by-16
  // Edges are placed from the last frequency change (t_anchor + m x half
  // period), so no rounding accumulates; a new code takes effect at the next
  // DIV16 edge. dco_stop_at >= 0 kills DIV16 once code reaches that value.
  bit  dco_dead = 1'b0;
  int  dco_stop_at = -1;

  initial begin : dco
    real t_anchor, hp, hp_new;
    longint m;
    hp = 0.0;
    forever begin
      div16 = 1'b0;
      wait (test === 1'b1 && !dco_dead);
      #(1.234567);                       // prescaler start-up; off the 0.05 ns grid
      t_anchor = $realtime;
      m = 0;
      hp = 0.0;
      while (test === 1'b1 && !dco_dead) begin
        if ($isunknown(code)) begin
          fail("code is unknown while DIV16 runs");
          dco_dead = 1'b1;
        end else if (dco_stop_at >= 0 && code == dco_stop_at) begin
          dco_dead = 1'b1;                 // the tank stops at this code
        end else begin
          hp_new = 8.0e9 / fcur[code];     // DIV16 half period in ns: 8 / f
          if (hp_new != hp) begin
            hp = hp_new;
            t_anchor = $realtime;
            m = 0;
          end
          m++;
          #(t_anchor + m * hp - $realtime);
          div16 = ~div16;
        end
      end
    end
  end

  // ------------------------------------------------------- monitors
  // The code sequence during a sweep: starts at 0, rises by one, each code
  // held at least the settle wait plus the window. The counting window:
  // opens SETTLE cycles or more after a code change, lasts WINDOW cycles.
  // The captured count of each code: within one count of f x 64 us / 16.
  bit     mon_on = 1'b0;
  bit     check_counts = 1'b0;
  int     mon_last;        // last code seen in the sweep
  int     mon_codes;       // codes seen in the sweep
  int     mon_errors;
  real    t_code, t_en_rise;
  int     count_errors;
  int     last_cap;        // the count of the code below, -1 at a sweep's start
  int     rise_ones;       // rises counted as 1 in the sweep
  int     rise_threes;     // rises counted as 3 in the sweep

  real    t_change;        // time of the last change of code

  always @(code) t_change = $realtime;

  always @(negedge refclk) begin
    if (mon_on) begin
      if ($isunknown(code)) begin
        mon_errors++;
        if (mon_errors < 5) $display("  code unknown at %0t", $time);
      end else if (code != mon_last) begin
        if (code != mon_last + 1) begin
          mon_errors++;
          if (mon_errors < 5) $display("  code %0d follows %0d", code, mon_last);
        end
        if (t_change - t_code < (SETTLE + WINDOW) * TREF_NS) begin
          mon_errors++;
          if (mon_errors < 5) $display("  code %0d held %.1f ns only", mon_last, t_change - t_code);
        end
        mon_last = code;
        mon_codes++;
        t_code = t_change;
      end
    end
  end

  always @(dut.cnt_en) begin
    if (mon_on) begin
      if (dut.cnt_en === 1'b1) begin
        t_en_rise = $realtime;
        if (t_en_rise - t_code < SETTLE * TREF_NS - 0.001) begin
          mon_errors++;
          $display("  window opened %.1f ns after the code change", t_en_rise - t_code);
        end
      end else if (dut.cnt_en === 1'b0) begin
        if ($realtime - t_en_rise > WINDOW_NS + 0.001 || $realtime - t_en_rise < WINDOW_NS - 0.001) begin
          mon_errors++;
          $display("  window lasted %.3f ns, not %.3f", $realtime - t_en_rise, WINDOW_NS);
        end
      end else begin
        mon_errors++;
        $display("  count enable unknown at %0t", $time);
      end
    end
  end

  // the captured count of the code in test, read when the compare state is
  // entered (dut.cnt_ok high: a window whose counter started and stopped)
  always @(negedge refclk) begin
    if (mon_on && check_counts && dut.state == dut.S_CHECK && dut.cnt_ok === 1'b1) begin
      real expect_cnt;
      expect_cnt = fcur[dut.sweep] * WINDOW_NS * 1.0e-9 / 16.0;
      if (dut.cnt_cap > expect_cnt + 1.0 || dut.cnt_cap < expect_cnt - 1.0) begin
        count_errors++;
        if (count_errors < 5)
          $display("  code %0d counted %0d, expected %.2f", dut.sweep, dut.cnt_cap, expect_cnt);
      end
      // the rise over the code below, as the logic compares it: a fixed
      // window counts a step of 2.016 counts as 2 or 3, and as 1 where the
      // window's phase walks across a count
      if (last_cap >= 0) begin
        if (int'(dut.cnt_cap) - last_cap == 1) rise_ones++;
        else if (int'(dut.cnt_cap) - last_cap == 3) rise_threes++;
      end
      last_cap = int'(dut.cnt_cap);
    end
  end

  // ------------------------------------------------------- one sweep
  // Raises TEST with the curve fcur, waits for done (bounded), checks the
  // result and the monitors, drops TEST and checks that the result clears.
  task automatic sweep(input string name, input bit exp_pass, input int exp_fail);
    int cycles;
    int last_code;
    if (exp_pass) $display("case %s: expect PASS", name);
    else $display("case %s: expect fail_code %0d", name, exp_fail);
    test = 1'b0;
    repeat (8) @(posedge refclk);
    mon_last = 0; mon_codes = 1; mon_errors = 0; count_errors = 0;
    last_cap = -1; rise_ones = 0; rise_threes = 0;
    @(negedge refclk);
    test = 1'b1;
    t_code = $realtime; t_en_rise = $realtime;
    #1;
    check(code === 7'd0, {name, ": code 0 as TEST rises"});
    mon_on = 1'b1;
    cycles = 0;
    while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge refclk);
      cycles++;
    end
    @(negedge refclk);
    mon_on = 1'b0;
    check(done === 1'b1, $sformatf("%s: done within %0d cycles (%0d)", name, CYCLE_LIMIT, cycles));
    check(pass === exp_pass, $sformatf("%s: pass = %b", name, pass));
    last_code = exp_pass ? 127 : exp_fail;
    check(fail_code === (exp_pass ? 7'd0 : 7'(exp_fail)),
          $sformatf("%s: fail_code = %0d", name, fail_code));
    check(mon_errors == 0, $sformatf("%s: code sequence, settle wait and window (%0d errors)", name, mon_errors));
    check(mon_last == last_code && mon_codes == last_code + 1,
          $sformatf("%s: codes 0..%0d stepped once each (last %0d, %0d codes)", name, last_code, mon_last, mon_codes));
    if (check_counts)
      check(count_errors == 0, $sformatf("%s: counts within one of f x 64 us / 16 (%0d off)", name, count_errors));
    repeat (20) @(posedge refclk);
    check(done === 1'b1 && code === 7'(last_code), {name, ": result and code held while TEST stays high"});
    test = 1'b0;
    #1;
    check(code === pll_code, {name, ": code returns to pll_code with TEST low"});
    repeat (4) @(posedge refclk);
    #1;
    check(done === 1'b0 && pass === 1'b0 && fail_code === 7'd0, {name, ": done, pass, fail_code cleared with TEST low"});
  endtask

  // ------------------------------------------------------- the cases
  int  k_flat;
  real smallest;

  initial begin
    read_curve();

    // the model's curve must itself be a passing one for case 1 to mean PASS
    smallest = 1.0e12;
    for (int k = 1; k < 128; k++)
      if (fbase[k] - fbase[k - 1] < smallest) smallest = fbase[k] - fbase[k - 1];
    check(smallest >= STEP_MIN_HZ,
          $sformatf("curve: smallest step %.3f MHz >= 0.50 MHz", smallest / 1e6));
    k_flat = -1;
    for (int k = 1; k < 128; k++)
      if (k_flat < 0 && fbase[k - 1] < F_FLAT_HZ && fbase[k] >= F_FLAT_HZ) k_flat = k;
    check(k_flat > 0, $sformatf("curve: crosses 2.5 GHz (code %0d)", k_flat));

    // reset, with TEST low and the PLL's code on D
    pll_code = 7'd93;
    rst_n = 1'b0;
    repeat (5) @(posedge refclk);
    #1;
    check(code === 7'd93 && done === 1'b0 && pass === 1'b0 && fail_code === 7'd0,
          "reset held: code = pll_code, done, pass, fail_code low");
    @(negedge refclk);
    rst_n = 1'b1;
    repeat (5) @(posedge refclk);

    // mission mode: code follows pll_code with TEST low, no sweep starts
    begin
      int bad;
      bad = 0;
      for (int i = 0; i < 300; i++) begin
        @(negedge refclk);
        pll_code = 7'($urandom(i) & 7'h7f);
        #3;
        if (code !== pll_code || done !== 1'b0 || pass !== 1'b0 || fail_code !== 7'd0) bad++;
        if (dut.state != dut.S_IDLE || dut.cnt_en !== 1'b0) bad++;
      end
      check(bad == 0, $sformatf("TEST low: code = pll_code, idle, result low (300 codes, %0d bad)", bad));
    end
    pll_code = 7'd42;

    // 1. the model's monotonic curve passes
    foreach (fcur[i]) fcur[i] = fbase[i];
    check_counts = 1'b1;
    sweep("monotonic", 1'b1, 0);

    // 2. reversals: f(k) = f(k-1) - 0.50 MHz, the smallest step the window resolves
    foreach (fcur[i]) fcur[i] = fbase[i];
    fcur[1] = fbase[0] - STEP_MIN_HZ;
    sweep("reversal at 1", 1'b0, 1);

    foreach (fcur[i]) fcur[i] = fbase[i];
    fcur[64] = fbase[63] - STEP_MIN_HZ;
    sweep("reversal at the 63-64 carry", 1'b0, 64);

    foreach (fcur[i]) fcur[i] = fbase[i];
    fcur[127] = fbase[126] - STEP_MIN_HZ;
    sweep("reversal at 127", 1'b0, 127);

    // 3. a flat step f(k) = f(k-1), both at 2.5 GHz (see the header)
    foreach (fcur[i]) fcur[i] = fbase[i];
    fcur[k_flat - 1] = F_FLAT_HZ;
    fcur[k_flat]     = F_FLAT_HZ;
    sweep($sformatf("flat step at %0d (2.5 GHz)", k_flat), 1'b0, k_flat);

    // 4. smallest steps the step_ratio row allows still pass: every step
    // 0.504 MHz (2.016 counts) from a base off the counting grid
    // (2.4001234 GHz: 9600.49 counts), so the window's phase walks through
    // a whole count over the sweep and the +-1 count of a fixed window is
    // met (a count difference of 1 on some steps); then the model's curve
    // with 0.50 MHz steps at 1, at the carry and at 127
    for (int i = 0; i < 128; i++) fcur[i] = F_OFFGRID_HZ + i * STEP_OFFGRID_HZ;
    sweep("every step 0.504 MHz, off the counting grid", 1'b1, 0);
    check(rise_ones > 0 && rise_threes > 0,
          $sformatf("every step 0.504 MHz: rises counted as 1 (%0d) and as 3 (%0d): the +-1 count is met",
                    rise_ones, rise_threes));

    foreach (fcur[i]) fcur[i] = fbase[i];
    fcur[1]   = fbase[0]   + STEP_MIN_HZ;
    fcur[64]  = fbase[63]  + STEP_MIN_HZ;
    fcur[127] = fbase[126] + STEP_MIN_HZ;
    sweep("0.50 MHz steps at 1, 64, 127", 1'b1, 0);
    check_counts = 1'b0;

    // 5. TEST dropped mid-sweep: code returns to pll_code, result stays
    // clear; raised again, the sweep restarts at 0 and its compare starts
    // afresh (the reversal at 64 is found, not an old count)
    foreach (fcur[i]) fcur[i] = fbase[i];
    fcur[64] = fbase[63] - STEP_MIN_HZ;
    test = 1'b1;
    wait (code == 7'd30);
    repeat (700) @(posedge refclk);    // inside code 30's window
    @(negedge refclk);
    test = 1'b0;
    #1;
    check(code === pll_code, "TEST dropped at code 30: code = pll_code at once");
    repeat (4) @(posedge refclk);
    #1;
    check(done === 1'b0 && pass === 1'b0 && dut.cnt_en === 1'b0 && dut.sweep === 7'd0,
          "TEST dropped at code 30: idle, window closed, result low");
    sweep("restart after a dropped TEST, reversal at 64", 1'b0, 64);

    // 6. DIV16 dead from the start: the sweep ends at code 0 with pass low
    foreach (fcur[i]) fcur[i] = fbase[i];
    dco_stop_at = 0;
    sweep("DIV16 dead", 1'b0, 0);

    // 7. the tank stops at code 40: fail_code 40, no hang
    dco_dead = 1'b0;
    dco_stop_at = 40;
    sweep("DIV16 stops at code 40", 1'b0, 40);
    dco_stop_at = -1;
    dco_dead = 1'b0;

    $display("selftest.failures = %0d", failures);
    $finish;
  end

endmodule
