`timescale 1ns/1ps

// Reset test of the synthesised lock detector on the kit's cell models
module lockdetect_reset_tb;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic ref_in = 1'bx;
  logic fb_in = 1'bx;
  wire lock;
  wire ref_active;

  int unknowns = 0;
  int samples = 0;
  int failures = 0;
  bit checking = 1'b0;
  bit lock_seen = 1'b0;
  bit active_seen = 1'b0;

  lockdetect dut (.clk, .rst_n, .ref_in, .fb_in, .lock, .ref_active);

  // clk at 200 MHz once it starts
  initial begin
    #12.5;
    clk = 1'b0;
    forever #2.5 clk = ~clk;
  end

  // ref at 25 MHz from inside reset, fb 0.3 ns behind it
  initial begin
    #60;
    forever begin
      ref_in = 1'b1;
      #0.3 fb_in = 1'b1;
      #19.7 ref_in = 1'b0;
      #0.3 fb_in = 1'b0;
      #19.7;
    end
  end

  // Output samples on both clk edges
  always @(clk)
    if (checking && (clk === 1'b0 || clk === 1'b1)) begin
      samples++;
      if ($isunknown(lock) || $isunknown(ref_active)) begin
        unknowns++;
        if (unknowns <= 10)
          $display("unknown output at %0t: lock = %b, ref_active = %b", $realtime, lock, ref_active);
      end
      if (lock === 1'b1) lock_seen = 1'b1;
      if (ref_active === 1'b1) active_seen = 1'b1;
    end

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Everything unknown until reset, then reset with clk, ref and fb running
    #30;
    if (!$isunknown(lock) || !$isunknown(ref_active)) begin
      failures++;
      $display("FAIL outputs known before reset (lock = %b, ref_active = %b), so the models do not start unknown",
               lock, ref_active);
    end
    rst_n = 1'b0;
    #0.1;
    checking = 1'b1;
    #171.2;
    rst_n = 1'b1;

    // 16 good reference cycles lock, then hold well past that
    #(120 * 40.0);
    checking = 1'b0;

    if (!lock_seen) begin
      failures++;
      $display("FAIL lock never rose");
    end
    if (!active_seen) begin
      failures++;
      $display("FAIL ref_active never rose");
    end
    if (lock !== 1'b1) begin
      failures++;
      $display("FAIL lock is %b at the end, expected 1", lock);
    end
    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
