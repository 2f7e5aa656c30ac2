`timescale 1ns/1ps

// In-lock activity of the routed lock detector for the power report
module activity_tb;

  localparam real ClockHalf = 2.5;
  localparam real DividerDelay = 1.0;
  localparam real LockLimit = 2000.0;
  localparam real DumpSpan = 2000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [2:0] divider = '0;
  wire ref_in, fb_in;
  wire lock, ref_active;

  lockdetect dut (.clk, .rst_n, .ref_in, .fb_in, .lock, .ref_active);

  // clkout at 200 MHz and fb at clkout / 8
  // In lock fb rises about 1 ns after a rising clkout edge, 1.5 ns ahead of the
  // falling edge that samples it, and the 25 MHz reference rises with it.
  always #(ClockHalf) clk = ~clk;

  always @(posedge clk)
    if (rst_n)
      divider <= divider + 1'b1;

  assign #(DividerDelay) fb_in = divider[2];
  assign #(DividerDelay) ref_in = divider[2];

  initial begin
    string sdf, vcd;
    realtime start;
    if (!$value$plusargs("sdf=%s", sdf) || !$value$plusargs("vcd=%s", vcd))
      $fatal(1, "activity_tb needs +sdf= and +vcd=");
    $sdf_annotate(sdf, dut);
    $timeformat(-9, 1, " ns", 0);

    #20;
    rst_n = 1'b1;
    fork
      wait (lock === 1'b1);
      #(LockLimit);
    join_any
    disable fork;
    if (lock !== 1'b1)
      $fatal(1, "no lock within %0.0f ns", LockLimit);

    // The dump starts on a falling clk edge after the flag, and its time
    // stamps are moved to 0 afterwards.
    @(negedge clk);
    start = $realtime;
    $display("lock_ns = %0.1f", start);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    #(DumpSpan);
    $dumpflush;
    if (lock !== 1'b1 || ref_active !== 1'b1)
      $fatal(1, "lock or ref_active fell during the dump");
    $display("dump_start_ns = %0.1f", start);
    $display("dump_span_ns = %0.1f", DumpSpan);
    $finish;
  end

endmodule
