`timescale 1ns/1fs

// Acquisition of the model from 0 V control, timed as the transistor lock bench
module model_tb;

  localparam real RefPeriodNs = 40.0;
  localparam real TargetHz = 200e6;
  localparam real Tolerance = 0.005;
  localparam int PeriodsPerRef = 8;

  logic ref_in = 1'b0;
  logic rst_n = 1'b0;
  real vddh;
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

  real stop_us;
  real ref_edges[$];
  real clk_edges[$];
  real flag_rise = -1.0;

  // Supplies, reset and reference as in the lock bench
  initial begin
    if (!$value$plusargs("stop_us=%f", stop_us))
      stop_us = 6.5;
    vddh = 3.3;
    wait (dut.ready);
    vddh = dut.vddh_nominal;
  end

  initial #40 rst_n = 1'b1;

  initial begin
    #50;
    forever begin
      ref_in = 1'b1;
      #(RefPeriodNs / 2);
      ref_in = 1'b0;
      #(RefPeriodNs / 2);
    end
  end

  // vctrl every 10 ns into +trace=FILE, for the datasheet's lock plot
  initial begin
    string trace_path;
    int trace;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0)
        $fatal(1, "model_tb: cannot write %s", trace_path);
      $fdisplay(trace, "# time_s vctrl_v of the model, written by model/model_tb.sv");
      forever begin
        $fdisplay(trace, "%0.4e %0.6f", $realtime * 1e-9, vctrl);
        #10;
      end
    end
  end

  always @(posedge ref_in) ref_edges.push_back($realtime);
  always @(posedge clkout) clk_edges.push_back($realtime);
  always @(posedge lock) flag_rise = $realtime;

  // Lock time: the flag's last rise, or the start of the final run of reference
  // cycles whose 8 clkout periods average within 0.5 % of 200 MHz, whichever is later
  function automatic real settle_time();
    int first;
    real frequency, start;
    bit good, last_good;
    start = -1.0;
    last_good = 1'b0;
    first = 0;
    foreach (ref_edges[k]) begin
      while (first < clk_edges.size() && clk_edges[first] <= ref_edges[k])
        first++;
      if (first + PeriodsPerRef >= clk_edges.size())
        break;
      frequency = PeriodsPerRef / ((clk_edges[first + PeriodsPerRef] - clk_edges[first]) * 1e-9);
      good = (frequency / TargetHz - 1.0) <= Tolerance && (1.0 - frequency / TargetHz) <= Tolerance;
      if (good && !last_good)
        start = ref_edges[k];
      if (!good)
        start = -1.0;
      last_good = good;
    end
    return start;
  endfunction

  initial begin
    real settle, lock_ns;
    wait (dut.ready);
    #(stop_us * 1000.0);
    settle = settle_time();
    $display("flag_us = %0.5f", flag_rise / 1000.0);
    $display("freq_settle_us = %0.5f", settle / 1000.0);
    $display("vctrl_end_v = %0.5f", vctrl);
    $display("vc1_end_v = %0.5f", vc1);
    if (lock !== 1'b1 || flag_rise < 0 || settle < 0) begin
      $display("lock_us = nan");
      $display("model_tb: no lock by %0.3f us", stop_us);
    end else begin
      lock_ns = flag_rise > settle ? flag_rise : settle;
      $display("lock_us = %0.5f", lock_ns / 1000.0);
    end
    $finish;
  end

endmodule
