`timescale 1ns/1ps

// Self-checking testbench of the lock detector
module lockdetect_tb;

  logic clk = 1'b1;
  logic rst_n;
  logic ref_in = 1'b0;
  logic fb_in = 1'b0;
  logic lock;
  logic ref_active;

  int failures = 0;
  bit must_hold = 1'b0;
  realtime last_ref_rise;
  realtime last_fb_rise;

  lockdetect dut (.clk, .rst_n, .ref_in, .fb_in, .lock, .ref_active);

  // clk falls at 2.5 ns plus multiples of 5 ns, and ref rises 10 ns into each
  // 40 ns cycle, so an fb edge inside (7.5, 12.5] ns is sampled by the same
  // falling edge as ref, one at 7 ns is one window ahead, one at 13 ns behind.
  real clk_half = 2.5;
  always #(clk_half) clk = ~clk;

  // One reference cycle of 40 ns, fb offset in ns from the ref edge
  task automatic cycle(input real fb_offset, input bit ref_run = 1'b1, input bit fb_run = 1'b1);
    fork
      begin
        #10;
        if (ref_run) begin
          ref_in = 1'b1;
          last_ref_rise = $realtime;
        end
        #20;
        if (ref_run) ref_in = 1'b0;
        #10;
      end
      begin
        #(10.0 + fb_offset);
        if (fb_run) begin
          fb_in = 1'b1;
          last_fb_rise = $realtime;
        end
        #20;
        if (fb_run) fb_in = 1'b0;
        #(10.0 - fb_offset);
      end
    join
  endtask

  // ref_active must not fall while ref runs with clk at 200 MHz
  bit ref_running = 1'b0;
  always @(negedge ref_active)
    if (ref_running) begin
      failures++;
      $display("FAIL ref_active fell at %0t while ref runs", $realtime);
    end

  task automatic expect_active(input logic value, input string what);
    if (ref_active !== value) begin
      failures++;
      $display("FAIL %s: ref_active is %b at %0t, expected %b", what, ref_active, $realtime, value);
    end
  endtask

  always @(negedge lock)
    if (must_hold) begin
      failures++;
      $display("FAIL lock fell at %0t while it must hold", $realtime);
    end

  task automatic cycles(input int count, input real fb_offset);
    repeat (count) cycle(fb_offset);
  endtask

  task automatic expect_lock(input logic value, input string what);
    if (lock !== value) begin
      failures++;
      $display("FAIL %s: lock is %b at %0t, expected %b", what, lock, $realtime, value);
    end
  endtask

  // Sixteen good cycles and not fifteen
  task automatic acquire(input real fb_offset, input string what);
    cycles(15, fb_offset);
    expect_lock(1'b0, {what, ", after 15 cycles"});
    cycle(fb_offset);
    expect_lock(1'b1, {what, ", after 16 cycles"});
    must_hold = 1'b1;
    cycles(20, fb_offset);
    must_hold = 1'b0;
    expect_lock(1'b1, {what, ", held"});
  endtask

  task automatic acquire_alternating(input real first, input real second, input string what);
    repeat (7) begin
      cycle(first);
      cycle(second);
    end
    cycle(first);
    expect_lock(1'b0, {what, ", after 15 cycles"});
    cycle(second);
    expect_lock(1'b1, {what, ", after 16 cycles"});
    must_hold = 1'b1;
    repeat (10) begin
      cycle(first);
      cycle(second);
    end
    must_hold = 1'b0;
    expect_lock(1'b1, {what, ", held"});
  endtask

  task automatic restart;
    rst_n = 1'b0;
    ref_in = 1'b0;
    fb_in = 1'b0;
    #1;
    expect_lock(1'b0, "in reset");
    #39;
    rst_n = 1'b1;
    cycle(0.0, 1'b0, 1'b0);
  endtask

  // Time from the last ref or fb edge until lock falls
  task automatic expect_drop(input realtime since, input string what,
                             input real earliest = 0.0, input real latest = 120.0);
    while (lock === 1'b1 && $realtime < since + latest + 40.0) #1;
    if (lock !== 1'b0 || $realtime > since + latest || $realtime < since + earliest) begin
      failures++;
      $display("FAIL %s: lock is %b %0.1f ns after the last edge, expected a fall in %0.0f to %0.0f ns",
               what, lock, $realtime - since, earliest, latest);
    end else
      $display("%s: lock fell %0.1f ns after the last edge", what, $realtime - since);
  endtask

  // fb at clk/8, toggled every fourth rising clk edge while divided_fb is set
  bit divided_fb = 1'b0;
  int divided_count;
  always @(posedge clk)
    if (divided_fb) begin
      divided_count++;
      if (divided_count % 4 == 0)
        fb_in = ~fb_in;
    end

  task automatic divide_fb(input real half_period);
    clk_half = half_period;
    divided_count = 0;
    divided_fb = 1'b1;
  endtask

  task automatic stop_divided_fb;
    divided_fb = 1'b0;
    clk_half = 2.5;
    fb_in = 1'b0;
  endtask

  // clk off frequency with fb at clk/8 and ref at 25 MHz: lock must stay low
  task automatic off_frequency(input real half_period, input int count, input string what);
    restart();
    divide_fb(half_period);
    repeat (count) begin
      cycle(0.0, 1'b1, 1'b0);
      if (lock === 1'b1) begin
        failures++;
        $display("FAIL %s: lock asserted at %0t", what, $realtime);
        break;
      end
    end
    stop_divided_fb();
  endtask

  int seed = 7;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Reset
    restart();
    expect_lock(1'b0, "idle after reset");

    // Locking inside the window
    acquire(0.3, "fb in phase");
    restart();
    acquire(-2.0, "fb 2 ns ahead");
    restart();
    acquire(2.0, "fb 2 ns behind");
    restart();
    acquire_alternating(-2.0, 2.0, "fb alternating 2 ns ahead and behind");
    restart();
    repeat (16) cycle(0.1 * ($unsigned($random(seed)) % 49) - 2.4);
    expect_lock(1'b1, "fb at random offsets inside the window");
    must_hold = 1'b1;
    cycles(100, 0.0);
    repeat (100) cycle(0.1 * ($unsigned($random(seed)) % 49) - 2.4);
    must_hold = 1'b0;
    expect_lock(1'b1, "random offsets held");

    // In lock, one cycle either side still holds
    must_hold = 1'b1;
    cycles(20, 3.0);
    cycles(20, -3.0);
    repeat (50) cycle(3.0 * ($unsigned($random(seed)) % 3) - 3.0);
    must_hold = 1'b0;
    expect_lock(1'b1, "lock held with fb one cycle ahead, behind and at random");

    // Distance of two cycles is a miss
    cycles(2, 0.0);
    must_hold = 1'b1;
    cycle(8.0);
    cycle(0.0);
    cycle(-8.0);
    cycle(0.0);
    must_hold = 1'b0;
    expect_lock(1'b1, "single misses at +2 and -2");
    cycle(8.0);
    cycle(-8.0);
    expect_lock(1'b0, "two misses at +2 and -2");

    // No lock from one cycle off
    restart();
    cycles(40, -3.0);
    expect_lock(1'b0, "acquisition with fb one cycle ahead");
    restart();
    cycles(40, 3.0);
    expect_lock(1'b0, "acquisition with fb one cycle behind");
    restart();
    repeat (20) begin
      cycle(0.0);
      cycle(3.0);
    end
    expect_lock(1'b0, "acquisition with fb alternating in phase and one cycle behind");

    // Acquisition restarts after a miss
    restart();
    cycles(10, 0.0);
    cycle(0.0, 1'b1, 1'b0);
    cycles(15, 0.0);
    expect_lock(1'b0, "15 good cycles after a miss");
    cycle(0.0);
    expect_lock(1'b1, "16 good cycles after a miss");

    // One missing fb edge holds lock, two drop it
    must_hold = 1'b1;
    cycle(0.0, 1'b1, 1'b0);
    cycles(1, 0.0);
    must_hold = 1'b0;
    expect_lock(1'b1, "one fb edge missing");
    cycles(3, 0.0);
    cycle(0.0, 1'b1, 1'b0);
    cycle(0.0, 1'b1, 1'b0);
    expect_lock(1'b0, "two fb edges missing");

    // ref stopped high
    restart();
    acquire(0.0, "before ref stops high");
    fork
      repeat (6) cycle(0.0, 1'b0, 1'b1);
      begin
        #10.1;
        ref_in = 1'b1;
        last_ref_rise = $realtime;
      end
    join_any
    expect_drop(last_ref_rise, "ref stopped high");
    wait fork;

    // ref stopped low
    restart();
    acquire(0.0, "before ref stops low");
    fork
      repeat (6) cycle(0.0, 1'b0, 1'b1);
      expect_drop(last_ref_rise, "ref stopped low");
    join

    // ref and fb stopped, so only two timeouts of four fb periods counted in
    // clk cycles drop lock
    restart();
    acquire(0.0, "before ref and fb stop");
    fork
      repeat (12) cycle(0.0, 1'b0, 1'b0);
      expect_drop(last_ref_rise, "ref and fb stopped", 345.0, 375.0);
    join

    // pfd held while ref is absent, from reset and after a loss, released on
    // the first ref edge
    restart();
    expect_active(1'b0, "after reset, before the first ref edge");
    cycle(0.0, 1'b0, 1'b1);
    expect_active(1'b0, "after reset, fb running without ref");
    #10;
    ref_in = 1'b1;
    #20;
    expect_active(1'b1, "20 ns after the first ref edge");
    ref_in = 1'b0;
    #10;
    ref_running = 1'b1;
    acquire(0.0, "with ref_active set");
    cycles(10, 0.0);
    ref_running = 1'b0;
    expect_active(1'b1, "ref running in lock");
    repeat (4) cycle(0.0, 1'b0, 1'b1);
    expect_active(1'b0, "four cycles after ref stopped");
    cycle(0.0, 1'b0, 1'b1);
    fork
      cycle(0.0);
      begin
        #30;
        expect_active(1'b1, "20 ns after ref returned");
      end
    join
    ref_running = 1'b1;
    cycles(20, 0.0);
    ref_running = 1'b0;
    rst_n = 1'b0;
    #0.1;
    expect_active(1'b0, "asynchronous reset");
    rst_n = 1'b1;

    // fb stopped low and high
    restart();
    acquire(0.0, "before fb stops low");
    fork
      repeat (6) cycle(0.0, 1'b1, 1'b0);
      expect_drop(last_fb_rise, "fb stopped low");
    join
    restart();
    acquire(0.0, "before fb stops high");
    fork
      repeat (6) cycle(0.0, 1'b1, 1'b0);
      begin
        #10.1;
        fb_in = 1'b1;
        last_fb_rise = $realtime;
        expect_drop(last_fb_rise, "fb stopped high");
      end
    join

    // Reset in lock
    restart();
    acquire(0.0, "before reset in lock");
    #17.3;
    rst_n = 1'b0;
    #0.1;
    expect_lock(1'b0, "asynchronous reset in lock");
    #22.6;
    rst_n = 1'b1;
    acquire(0.0, "relock after reset");

    // No lock off frequency
    off_frequency(1.0, 40, "clk at 500 MHz, fb at clk/8");
    off_frequency(2.5 * 1.06, 40, "clk period 6% long, fb at clk/8");

    // 1% off over more than one beat of 4 us, so every phase passes the window
    off_frequency(2.5 * 1.01, 120, "clk period 1% long, fb at clk/8");
    off_frequency(2.5 / 1.01, 120, "clk period 1% short, fb at clk/8");

    // ref_active holds while ref runs with clk at the fastest of acquisition
    // and fb at clk / 8, so that fb edges pass at every phase of ref
    restart();
    divide_fb(0.95);
    cycle(0.0, 1'b1, 1'b0);
    ref_running = 1'b1;
    repeat (40) cycle(0.0, 1'b1, 1'b0);
    ref_running = 1'b0;
    expect_active(1'b1, "ref running with clk at 1.9 ns");
    stop_divided_fb();

    if (failures == 0)
      $display("PASS");
    else
      $fatal(1, "FAIL %0d checks", failures);
    $finish;
  end

endmodule
