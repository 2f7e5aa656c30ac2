`timescale 1ns/1fs

// Self-checking bench of the lock detector in the loop, around the real-number
// model. The loop locks from 0 V control, then loses and regains ref, loses fb,
// is reset in lock and takes a 10 ns ref phase step, each time relocking. Last,
// with the loop held open at its lock point, a reference 1% off frequency must
// never set the flag. Each failed check is printed, and the total as failures.
module lockdetect_bench;

  localparam real RefPeriodNs = 40.0;
  localparam real LockLimitNs = 4000.0;

  logic ref_in = 1'b0;
  logic rst_n = 1'b0;
  real vddh = 3.3;
  logic clkout, fb, lock, ref_active;
  real vctrl, vc1;

  nostarve_model dut (
    .ref_in(ref_in),
    .rst_n(rst_n),
    .vddh(vddh),
    .clkout(clkout),
    .fb(fb),
    .lock(lock),
    .ref_active(ref_active),
    .vctrl(vctrl),
    .vc1(vc1)
  );

  int failures = 0;
  string missed[$];

  task automatic fail(input string what);
    failures++;
    missed.push_back(what);
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // Reference: the period can be changed, ref can be stopped low, and a phase
  // step delays one rising edge
  real ref_period = RefPeriodNs;
  bit ref_run = 1'b1;
  real ref_step = 0.0;
  realtime last_ref_rise = 0.0;

  initial begin
    wait (dut.ready);
    vddh = dut.vddh_nominal;
    #50;
    forever begin
      if (ref_run) begin
        ref_in = 1'b1;
        last_ref_rise = $realtime;
      end
      #(ref_period / 2);
      ref_in = 1'b0;
      #(ref_period / 2 + ref_step);
      ref_step = 0.0;
    end
  end

  // The pump must stay idle while ref_active holds the pfd in reset
  always @(posedge dut.up or posedge dut.dn)
    if (ref_active !== 1'b1)
      fail("pump pulse while ref_active is low");

  // Lock must not fall while a case says that it holds
  bit must_hold = 1'b0;
  string hold_case;
  always @(negedge lock)
    if (must_hold)
      fail({hold_case, ": lock fell while it must hold"});

  task automatic expect_lock(input string what, input real limit_ns = LockLimitNs);
    realtime start = $realtime;
    while (lock !== 1'b1 && $realtime < start + limit_ns)
      #1;
    if (lock !== 1'b1)
      fail($sformatf("%s: no lock within %0.0f ns", what, limit_ns));
    else
      $display("%s: lock after %0.1f ns", what, $realtime - start);
  endtask

  task automatic hold_lock(input string what, input real span_ns);
    hold_case = what;
    must_hold = 1'b1;
    #(span_ns);
    must_hold = 1'b0;
    if (lock !== 1'b1)
      fail({what, ": lock low at the end of the hold"});
  endtask

  task automatic expect_drop(input string what, input realtime since, input real limit_ns);
    while (lock === 1'b1 && $realtime < since + limit_ns)
      #1;
    if (lock !== 1'b0)
      fail($sformatf("%s: lock still high %0.0f ns after the event", what, limit_ns));
    else
      $display("%s: lock fell %0.1f ns after the event", what, $realtime - since);
  endtask

  // Open loop at a reference off frequency: the flag must stay low
  task automatic off_frequency(input real ratio, input string what, input real span_ns);
    bit rose = 1'b0;
    ref_period = RefPeriodNs / ratio;
    rst_n = 1'b0;
    #40;
    rst_n = 1'b1;
    fork
      #(span_ns);
      @(posedge lock) rose = 1'b1;
    join_any
    disable fork;
    if (rose)
      fail({what, ": lock asserted"});
    else
      $display("%s: lock stayed low for %0.0f ns", what, span_ns);
    ref_period = RefPeriodNs;
  endtask

  initial begin
    realtime event_time;
    real vc1_held;
    $timeformat(-9, 1, " ns", 0);
    wait (dut.ready);

    // Lock from 0 V control, reset released at 40 ns
    #40;
    rst_n = 1'b1;
    expect_lock("lock from 0 V");
    hold_lock("lock from 0 V", 1000.0);

    // ref lost for 2 us and back: the pfd is held, vc1 holds, then relock
    @(negedge ref_in);
    ref_run = 1'b0;
    event_time = last_ref_rise;
    #250;
    if (ref_active !== 1'b0)
      fail("ref lost: ref_active still high 250 ns after the last ref fall");
    expect_drop("ref lost", event_time, 300.0);
    vc1_held = vc1;
    #1800;
    if (vc1 - vc1_held > 0.02 || vc1_held - vc1 > 0.02)
      fail($sformatf("ref lost: vc1 moved %0.1f mV while ref was absent", (vc1 - vc1_held) * 1e3));
    ref_run = 1'b1;
    @(posedge ref_in);
    #30;
    if (ref_active !== 1'b1)
      fail("ref back: ref_active low 30 ns after the first ref edge");
    expect_lock("ref back");
    hold_lock("ref back", 500.0);

    // fb stopped low for 1 us
    force dut.div8 = 1'b0;
    event_time = $realtime;
    expect_drop("fb stopped", event_time, 300.0);
    #700;
    release dut.div8;
    expect_lock("fb back");
    hold_lock("fb back", 500.0);

    // rst_n pulsed in lock
    rst_n = 1'b0;
    #0.1;
    if (lock !== 1'b0 || ref_active !== 1'b0)
      fail("rst_n in lock: lock or ref_active still high");
    #100;
    rst_n = 1'b1;
    expect_lock("after rst_n");
    hold_lock("after rst_n", 500.0);

    // 10 ns ref phase step in lock: the loop must pull back in and hold
    ref_step = 10.0;
    #(2 * RefPeriodNs);
    expect_lock("after a 10 ns phase step");
    hold_lock("after a 10 ns phase step", 1000.0);

    // Loop held open at its lock point, reference 1% fast and 1% slow
    force dut.ref_active = 1'b0;
    // Each span is longer than the 4 us beat, so every phase passes the window
    off_frequency(1.01, "reference 1% fast, loop open", 4400.0);
    off_frequency(1.0 / 1.01, "reference 1% slow, loop open", 4400.0);
    release dut.ref_active;

    foreach (missed[k])
      $display("missed: %s", missed[k]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
