`timescale 1ns/1ps

// Lock detector of the PLL, clocked by the output clock. ref and fb are both
// sampled first on the falling clk edge and then synchronised. Sixteen cycles
// in a row whose ref and fb edges fall between the same two falling edges, a
// window of one clk period, assert lock. In lock a cycle is a miss only when
// fb lands more than one clk cycle from ref, and two misses in a row clear
// lock. A miss is also counted when fb rises RefTimeout times with no ref edge
// (a ref timeout, counted in clk cycles once fb has stopped too) or twice with
// no ref edge in between, so lock drops when ref or fb stops. ref_active holds
// the pfd in reset from reset and from a ref timeout until the next ref edge,
// so a lost reference can't let the pump park the control voltage at 0 V.

// In lock fb rises a divider delay after a rising clk edge and ref with it, so
// the falling edge samples both half a period away from their edges. The narrow
// window of acquisition keeps a reference 1% off frequency from setting the
// flag: its phase drifts 0.4 ns per cycle, so the edges share a window for at
// most 13 cycles, where the wide window would hold them for up to 37. The wide
// window of lock keeps the flag through a vddh ramp at the allowed 0.05 V/us,
// which needs about 3 ns of fb lead.

// Only the samplers and the synchronisers run on every clk cycle. Everything
// else is clocked through the kit's clock gate on the cycles with a ref or fb
// edge in flight, three of every eight in lock.

// During acquisition the VCO can run this clock at up to 525 MHz (vctrl at vdd,
// fast corner), so synthesis must be constrained to 1.9 ns and not to the 5 ns
// of lock.
module lockdetect (
  input  logic clk,
  input  logic rst_n,
  input  logic ref_in,
  input  logic fb_in,
  output logic lock,
  output logic ref_active
);

  // The reference timeout counts fb edges, since fb is clk / 8 from the
  // divider and runs whenever clk does. Four edges come 25 to 32 clk cycles
  // after the last ref edge, more than the 22 cycles of one reference period
  // at the fastest clk of acquisition (40 ns at 1.9 ns). Three could come after
  // 17 cycles and fire while ref runs.
  localparam int RefTimeout = 4;

  // While fb is stopped too, a count of clk cycles stands in for its edges,
  // one every FbPeriod cycles. fb holds a level for four clk cycles, so five
  // equal samples mean that it has stopped. The samples come from the
  // synchroniser, a full clk cycle ahead of the gate's latch.
  localparam int FbPeriod = 8;
  localparam int StuckWidth = $clog2(FbPeriod);
  localparam int LockCount = 16;
  localparam int AgeWidth = $clog2(RefTimeout);
  localparam int RunWidth = $clog2(LockCount);

  logic ref_fall, fb_fall;
  logic [1:0] ref_pipe;
  logic [4:0] fb_pipe;
  logic ref_edge, fb_edge, fb_stopped, fb_tick;
  logic [StuckWidth-1:0] stuck_age;
  logic event_enable, event_clk;
  logic ref_edge_last;
  logic [1:0] fb_edge_last;
  logic [AgeWidth-1:0] ref_age;
  logic ref_absent;
  logic double_pending;
  logic [RunWidth-1:0] good_run;
  logic missed;
  logic ref_timeout, fb_double, judged, window, near, good, miss;

  // Samples on the falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_fall <= 1'b0;
      fb_fall <= 1'b0;
    end else begin
      ref_fall <= ref_in;
      fb_fall <= fb_in;
    end

  // Synchronisers and edge detectors
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_pipe <= '0;
      fb_pipe <= '0;
    end else begin
      ref_pipe <= {ref_pipe[0], ref_fall};
      fb_pipe <= {fb_pipe[3:0], fb_fall};
    end

  assign ref_edge = ref_pipe[0] & ~ref_pipe[1];
  assign fb_edge = fb_pipe[0] & ~fb_pipe[1];
  assign fb_stopped = &fb_pipe | ~|fb_pipe;

  // Clock gate
  // Every register behind the gate holds its value on the cycles that the
  // gate leaves out, so the gate acts as a clock enable of them all.
  assign event_enable = ref_edge | ref_edge_last | fb_edge | (|fb_edge_last) | fb_stopped;

`ifdef SYNTHESIS
  sg13g2_lgcp_1 event_gate (.GCLK(event_clk), .CLK(clk), .GATE(event_enable));
`else
  // Model of the kit's gate: the enable passes its latch while clk is low
  logic event_open;

  always_latch
    if (!clk)
      event_open = event_enable;

  assign event_clk = clk & event_open;
`endif

  // Edge history
  always_ff @(posedge event_clk or negedge rst_n)
    if (!rst_n) begin
      ref_edge_last <= 1'b0;
      fb_edge_last <= '0;
    end else begin
      ref_edge_last <= ref_edge;
      fb_edge_last <= {fb_edge_last[0], fb_edge};
    end

  // Distance of 0 clk cycles (near), or of -1, 0 or +1 (window)
  assign judged = ref_edge_last;
  assign near = fb_edge_last[0];
  assign window = fb_edge_last[1] | fb_edge_last[0] | fb_edge;

  // Stopped fb
  always_ff @(posedge event_clk or negedge rst_n)
    if (!rst_n)
      stuck_age <= '0;
    else if (fb_edge)
      stuck_age <= '0;
    else if (fb_stopped)
      stuck_age <= stuck_age + 1'b1;

  assign fb_tick = fb_edge || (fb_stopped && stuck_age == StuckWidth'(FbPeriod - 1));

  // Reference timeout
  // The age advances on fb, or on the clk count while fb is stopped, and never
  // on ref, so it keeps counting while ref is absent.
  always_ff @(posedge event_clk or negedge rst_n)
    if (!rst_n)
      ref_age <= '0;
    else if (ref_edge || ref_timeout)
      ref_age <= '0;
    else if (fb_tick)
      ref_age <= ref_age + 1'b1;

  assign ref_timeout = fb_tick && !ref_edge && ref_age == AgeWidth'(RefTimeout - 1);

  // Reference activity
  always_ff @(posedge event_clk or negedge rst_n)
    if (!rst_n)
      ref_active <= 1'b0;
    else if (ref_edge)
      ref_active <= 1'b1;
    else if (ref_timeout)
      ref_active <= 1'b0;

  // Two fb edges without a ref edge
  // Each fb edge is checked one cycle late, so a ref edge that follows it by
  // one clk cycle still counts. Without that, a distance alternating between
  // -1 and 0 would read as a miss.
  always_ff @(posedge event_clk or negedge rst_n)
    if (!rst_n)
      ref_absent <= 1'b0;
    else if (fb_edge_last[0])
      ref_absent <= 1'b1;
    else if (ref_edge)
      ref_absent <= 1'b0;

  assign fb_double = fb_edge_last[0] && ref_absent && !ref_edge;

  // An fb edge more than one cycle early trips both rules, so the judgement
  // that follows a counted fb miss is not counted again. One displaced fb edge
  // then costs one miss, as a late one does.
  always_ff @(posedge event_clk or negedge rst_n)
    if (!rst_n)
      double_pending <= 1'b0;
    else if (fb_double)
      double_pending <= 1'b1;
    else if (judged)
      double_pending <= 1'b0;

  assign miss = (judged && !window && !double_pending) || ref_timeout || fb_double;
  assign good = judged && window && !miss;

  // Lock state
  always_ff @(posedge event_clk or negedge rst_n)
    if (!rst_n) begin
      good_run <= '0;
      missed <= 1'b0;
      lock <= 1'b0;
    end else if (miss) begin
      good_run <= '0;
      missed <= 1'b1;
      if (missed)
        lock <= 1'b0;
    end else if (good) begin
      missed <= 1'b0;
      if (!near)
        good_run <= '0;
      else if (good_run == RunWidth'(LockCount - 1))
        lock <= 1'b1;
      else
        good_run <= good_run + 1'b1;
    end

endmodule
