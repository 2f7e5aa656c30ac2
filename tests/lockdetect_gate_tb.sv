`timescale 1ns/1ps

// The lock detector behind its clock gate against a copy with every register
// on clk (lockdetect_ungated, made by `make unit` from rtl/lockdetect.sv), over
// random reference cycles: lock and ref_active must match at every falling clk
// edge. The stimulus mixes fb aligned to ref within +-1.5 ns with fb divided
// from clk at any phase, ref jitter, ref or fb stopped, clk periods from 1.9 to
// 5.9 ns, and short resets.
module lockdetect_gate_tb;

  localparam int Cycles = 200000;
  // Lock must set at least this often, or the stimulus did not reach lock
  localparam int MinLocks = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ref_in = 1'b0;
  logic fb_in = 1'b0;
  logic lock_gated, active_gated, lock_ungated, active_ungated;

  lockdetect gated (.clk, .rst_n, .ref_in, .fb_in, .lock(lock_gated), .ref_active(active_gated));
  lockdetect_ungated ungated (.clk, .rst_n, .ref_in, .fb_in, .lock(lock_ungated),
                              .ref_active(active_ungated));

  int stimulus_seed = 11;
  int mismatches = 0;
  int locks = 0;
  real clk_half = 2.5;
  bit fb_run = 1'b1;
  bit ref_run = 1'b1;
  bit fb_aligned = 1'b1;
  real fb_offset = 0.3;
  int divided = 0;

  always #(clk_half) clk = ~clk;

  // fb follows ref by fb_offset (2 ns of divider delay plus an offset), or
  // toggles every fourth clk edge with up to 0.9 ns of delay
  always @(ref_in)
    if (fb_aligned && fb_run)
      fb_in <= #(fb_offset + 2.0) ref_in;

  always @(posedge clk)
    if (fb_run && !fb_aligned) begin
      divided++;
      if (divided % 4 == 0)
        #(($urandom(stimulus_seed) % 900) * 0.001) fb_in = ~fb_in;
    end

  always @(negedge clk)
    if (rst_n && (lock_gated !== lock_ungated || active_gated !== active_ungated)) begin
      mismatches++;
      if (mismatches <= 10)
        $display("MISMATCH at %0t: lock %b against %b, ref_active %b against %b", $realtime,
                 lock_gated, lock_ungated, active_gated, active_ungated);
    end

  always @(posedge lock_ungated) locks++;

  initial begin
    int draw;
    real period;
    #13 rst_n = 1'b1;
    repeat (Cycles) begin
      draw = $urandom(stimulus_seed) % 1000;
      if (draw < 2) fb_run = !fb_run;
      if (draw >= 5 && draw < 7) ref_run = !ref_run;
      if (draw >= 10 && draw < 12) clk_half = 0.95 + ($urandom(stimulus_seed) % 2000) * 0.001;
      if (draw >= 14 && draw < 60) clk_half = 2.5;
      if (draw >= 900 && draw < 902) fb_aligned = !fb_aligned;
      if (draw >= 903 && draw < 910)
        fb_offset = (int'($urandom(stimulus_seed) % 301) - 150) * 0.01;
      if (draw == 999) begin
        rst_n = 1'b0;
        #3 rst_n = 1'b1;
      end
      period = 40.0;
      if (draw < 30)
        period += (int'($urandom(stimulus_seed) % 2001) - 1000) * 0.004;
      if (ref_run) ref_in = 1'b1;
      #(period / 2);
      ref_in = 1'b0;
      #(period / 2);
    end
    $display("reference cycles = %0d, lock set = %0d, mismatches = %0d", Cycles, locks, mismatches);
    if (mismatches != 0)
      $fatal(1, "FAIL the gated detector differs from the ungated copy");
    if (locks < MinLocks)
      $fatal(1, "FAIL lock set %0d times, under %0d", locks, MinLocks);
    $display("PASS");
    $finish;
  end

endmodule
