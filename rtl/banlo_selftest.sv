// banlo_selftest: production self-test of the Banlo DCO's code-to-frequency
// curve. With TEST high it steps the bank code D6..D0 from 0 to 127, waits
// for the tank to settle after each step, counts DIV16 rising edges over a
// window of reference cycles, and checks that every code's count is strictly
// greater than the previous code's. It reports PASS, or the first code whose
// count fails to rise. With TEST low the macro takes the PLL's code.
//
// Two clock domains:
//   refclk  the bench reference, 32 MHz (31.25 ns): sequencer, window, compare
//   div16   the macro's DIV16 output, up to f(127)/16 = 175 MHz (5.0 ns) at
//           ff_cold: the edge counter alone
// Only two one-bit flags cross, each through a 2-flop synchroniser:
//   cnt_en      refclk -> div16: the counting window is open
//   cnt_run     div16 -> refclk: the counter is running (low: stopped)
// The 14-bit count crosses to refclk without a synchroniser: it is sampled
// only once cnt_run has been seen low, when the counter has stopped and its
// bits are stable (refclk and div16 are unrelated clocks: timing analysis
// treats every path between them as asynchronous).
// The reset, asynchronous and active low, is asserted at once in both domains
// and released through a 2-flop synchroniser in each. Every flop is reset.
//
// A window's count is valid only if the counter was seen to start in it
// (cnt_run rising) and to stop after it within STOP_CYCLES: a DIV16 that is
// dead or stops fails at that code instead of hanging the sweep, so done
// always comes. A dead DIV16 at code 0 reports pass = 0 with fail_code = 0.
`timescale 1ns / 1ps

module banlo_selftest (
  input  logic       refclk,     // bench reference clock, 32 MHz (31.25 ns)
  input  logic       rst_n,      // asynchronous reset, active low
  input  logic       test,       // TEST from the tester (also the macro's TEST pin)
  input  logic       div16,      // the macro's DIV16 output: the counter's clock
  input  logic [6:0] pll_code,   // the PLL's code in mission mode
  output logic [6:0] code,       // D6..D0 to the macro
  output logic       done,       // the sweep has finished
  output logic       pass,       // every code step raised the count (valid with done)
  output logic [6:0] fail_code   // the first code whose count fails to rise (0 when pass)
);

  // Settle wait after each code change, in reference cycles. The bank's
  // recovery rows (bank_node_*_recovery) bound a switched-out node's return
  // to VOFF at 1000 ns at every corner, and the frequency cannot settle later
  // than its nodes; R7 asks for at least twice the settling:
  // 2 x 1000 ns = 2.0 us = 64 x 31.25 ns.
  localparam int SETTLE_CYCLES = 64;

  // Counting window, in reference cycles. The bracket's smallest span is
  // (2.52 - 2.36) GHz / 127 = 1.26 MHz a step; the step_ratio row (2.5)
  // allows 1.26 / 2.5 = 0.50 MHz as the smallest step; after the prescaler,
  // 0.50 MHz / 16 = 31.5 kHz; x 64 us = 2.02 counts, so a smallest step still
  // rises by at least one count through the +-1 count quantisation.
  // 64 us = 2048 x 31.25 ns.
  localparam int WINDOW_CYCLES = 2048;

  // Bound on the wait for the counter to stop after the window closes: the
  // flag takes 3 DIV16 edges (at most 3 x 7.9 ns at the lowest f(0), about
  // 2.03 GHz at ss_cold) and 2 reference cycles; 64 cycles (2.0 us) means a
  // DIV16 that has stopped.
  localparam int STOP_CYCLES = 64;

  // Counter width: at most 175 MHz x 64 us = 11,200 counts < 2^14 = 16,384.
  localparam int CW = 14;
  localparam logic [CW-1:0] CNT_MAX = '1;

  // Timer width: counts 0 .. WINDOW_CYCLES-1.
  localparam int TW = $clog2(WINDOW_CYCLES);

  localparam logic [6:0] LAST_CODE = 7'd127;

  // sequencer states
  localparam logic [2:0] S_IDLE   = 3'd0;  // TEST low, or just raised
  localparam logic [2:0] S_SETTLE = 3'd1;  // code applied, waiting SETTLE_CYCLES
  localparam logic [2:0] S_COUNT  = 3'd2;  // window open (cnt_en high)
  localparam logic [2:0] S_STOP   = 3'd3;  // window closed, waiting for the counter to stop
  localparam logic [2:0] S_CHECK  = 3'd4;  // count captured: compare
  localparam logic [2:0] S_DONE   = 3'd5;  // result held until TEST falls

  // ---------------------------------------------------------------- resets
  logic rrst_s1, rrst_n;  // refclk domain reset synchroniser
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      rrst_s1 <= 1'b0;
      rrst_n  <= 1'b0;
    end else begin
      rrst_s1 <= 1'b1;
      rrst_n  <= rrst_s1;
    end
  end

  logic drst_s1, drst_n;  // div16 domain reset synchroniser
  always_ff @(posedge div16 or negedge rst_n) begin
    if (!rst_n) begin
      drst_s1 <= 1'b0;
      drst_n  <= 1'b0;
    end else begin
      drst_s1 <= 1'b1;
      drst_n  <= drst_s1;
    end
  end

  // ------------------------------------------------------ refclk domain
  logic          test_s1, test_s;     // TEST synchroniser
  logic          run_s1, run_s;       // cnt_run synchroniser
  logic          run_q;               // run_s one cycle late: start detection
  logic [2:0]    state;
  logic [6:0]    sweep;               // the code under test
  logic [TW-1:0] timer;
  logic          cnt_en;              // window open, to the div16 domain
  logic          started;             // the counter was seen to start in this window
  logic [CW-1:0] cnt_cap;             // the stopped counter's value
  logic [CW-1:0] prev_cnt;            // the previous code's count
  logic          cnt_ok;              // cnt_cap is a valid count of this window
  logic          rises;               // this code's count rose over the previous one

  logic          cnt_run;             // div16 domain: counter running
  logic [CW-1:0] cnt;                 // div16 domain: the edge counter

  always_ff @(posedge refclk or negedge rrst_n) begin
    if (!rrst_n) begin
      test_s1 <= 1'b0;
      test_s  <= 1'b0;
      run_s1  <= 1'b0;
      run_s   <= 1'b0;
      run_q   <= 1'b0;
    end else begin
      test_s1 <= test;
      test_s  <= test_s1;
      run_s1  <= cnt_run;
      run_s   <= run_s1;
      run_q   <= run_s;
    end
  end

  // The rise test: strictly greater, so that a flat step fails.
  assign rises = (cnt_cap > prev_cnt);

  always_ff @(posedge refclk or negedge rrst_n) begin
    if (!rrst_n) begin
      state     <= S_IDLE;
      sweep     <= '0;
      timer     <= '0;
      cnt_en    <= 1'b0;
      started   <= 1'b0;
      cnt_cap   <= '0;
      cnt_ok    <= 1'b0;
      prev_cnt  <= '0;
      done      <= 1'b0;
      pass      <= 1'b0;
      fail_code <= '0;
    end else if (!test_s) begin
      // TEST low: back to idle, result cleared, window closed
      state     <= S_IDLE;
      sweep     <= '0;
      timer     <= '0;
      cnt_en    <= 1'b0;
      started   <= 1'b0;
      cnt_cap   <= '0;
      cnt_ok    <= 1'b0;
      prev_cnt  <= '0;
      done      <= 1'b0;
      pass      <= 1'b0;
      fail_code <= '0;
    end else begin
      case (state)
        S_IDLE: begin
          sweep <= '0;
          timer <= '0;
          state <= S_SETTLE;
        end
        S_SETTLE: begin
          if (timer == TW'(SETTLE_CYCLES - 1)) begin
            timer   <= '0;
            cnt_en  <= 1'b1;
            started <= 1'b0;
            state   <= S_COUNT;
          end else begin
            timer <= timer + 1'b1;
          end
        end
        S_COUNT: begin
          if (run_s && !run_q) started <= 1'b1;
          if (timer == TW'(WINDOW_CYCLES - 1)) begin
            timer  <= '0;
            cnt_en <= 1'b0;
            state  <= S_STOP;
          end else begin
            timer <= timer + 1'b1;
          end
        end
        S_STOP: begin
          if (!run_s) begin
            // stopped: the count is stable and is sampled once
            cnt_cap <= cnt;
            cnt_ok  <= started;
            state   <= S_CHECK;
          end else if (timer == TW'(STOP_CYCLES - 1)) begin
            // the counter never stopped: DIV16 has died
            cnt_cap <= '0;
            cnt_ok  <= 1'b0;
            state   <= S_CHECK;
          end else begin
            timer <= timer + 1'b1;
          end
        end
        S_CHECK: begin
          timer <= '0;
          if (!cnt_ok || (sweep != 7'd0 && !rises)) begin
            done      <= 1'b1;
            pass      <= 1'b0;
            fail_code <= sweep;
            state     <= S_DONE;
          end else if (sweep == LAST_CODE) begin
            done      <= 1'b1;
            pass      <= 1'b1;
            fail_code <= '0;
            state     <= S_DONE;
          end else begin
            prev_cnt <= cnt_cap;
            sweep    <= sweep + 1'b1;
            state    <= S_SETTLE;
          end
        end
        S_DONE: begin
          // hold the result (and the failing code on D) until TEST falls
        end
        default: begin
          state <= S_IDLE;
        end
      endcase
    end
  end

  // The macro's code: the sweep while TEST is high, the PLL's code otherwise.
  // It follows the TEST pin itself, so the bank and the prescaler change
  // state together; sweep is 0 until the sequencer starts.
  always_comb begin
    code = test ? sweep : pll_code;
  end

  // ------------------------------------------------------- div16 domain
  logic en_s1, en_s2;  // cnt_en synchroniser

  always_ff @(posedge div16 or negedge drst_n) begin
    if (!drst_n) begin
      en_s1   <= 1'b0;
      en_s2   <= 1'b0;
      cnt_run <= 1'b0;
      cnt     <= '0;
    end else begin
      en_s1   <= cnt_en;
      en_s2   <= en_s1;
      cnt_run <= en_s2;
      if (en_s2 && !cnt_run) begin
        cnt <= CW'(1);                 // first edge of the window
      end else if (en_s2 && cnt != CNT_MAX) begin
        cnt <= cnt + 1'b1;             // saturates: an overflow reads as a flat step, never as a wrapped value
      end
    end
  end

endmodule
