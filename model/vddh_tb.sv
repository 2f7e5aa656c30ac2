`timescale 1ns/1fs

// vddh tone and ramp records on the model; edges and per-cycle control
// extremes go to a text file for model/vddh_records.py
module vddh_tb;

  localparam real RefPeriodNs = 40.0;
  localparam real Pi = 3.14159265358979;

  logic ref_in = 1'b0;
  logic rst_n = 1'b0;
  real vddh = 0.0;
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

  string mode, out;
  real stop_us, tone_mhz, tone_mv, tone_us, ramp_v_per_us, ramp_us, vddh_top;
  int reset_low, fd;

  initial begin
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "vddh_tb: +mode=tone or +mode=ramp is needed");
    if (!$value$plusargs("out=%s", out))
      $fatal(1, "vddh_tb: +out=FILE is needed");
    if (!$value$plusargs("stop_us=%f", stop_us))
      $fatal(1, "vddh_tb: +stop_us is needed");
    if (!$value$plusargs("reset_low=%d", reset_low))
      reset_low = 0;
    if (mode == "tone") begin
      if (!$value$plusargs("tone_mhz=%f", tone_mhz) || !$value$plusargs("tone_mv=%f", tone_mv)
          || !$value$plusargs("tone_us=%f", tone_us))
        $fatal(1, "vddh_tb: a tone needs +tone_mhz, +tone_mv and +tone_us");
    end else if (mode == "ramp") begin
      if (!$value$plusargs("ramp_v_per_us=%f", ramp_v_per_us) || !$value$plusargs("ramp_us=%f", ramp_us)
          || !$value$plusargs("vddh_top=%f", vddh_top))
        $fatal(1, "vddh_tb: a ramp needs +ramp_v_per_us, +ramp_us and +vddh_top");
    end else begin
      $fatal(1, "vddh_tb: unknown mode %s", mode);
    end
    fd = $fopen(out, "w");
    if (fd == 0)
      $fatal(1, "vddh_tb: cannot write %s", out);
  end

  // Rail
  // A tone rides on the nominal rail from tone_us on. A ramp starts from 0 V
  // at ramp_us, holds vddh_top for 10 us and drops back to 0 V at the same rate.
  initial begin
    real now, rise, top;
    wait (dut.ready);
    forever begin
      now = $realtime / 1000.0;
      if (mode == "tone") begin
        vddh = dut.vddh_nominal;
        if (now >= tone_us)
          vddh += tone_mv * 0.5e-3 * $sin(2.0 * Pi * tone_mhz * (now - tone_us));
      end else begin
        rise = vddh_top / ramp_v_per_us;
        top = ramp_us + rise + 10.0;
        if (now < ramp_us)
          vddh = 0.0;
        else if (now < ramp_us + rise)
          vddh = (now - ramp_us) * ramp_v_per_us;
        else if (now < top)
          vddh = vddh_top;
        else if (now < top + rise)
          vddh = vddh_top - (now - top) * ramp_v_per_us;
        else
          vddh = 0.0;
      end
      #0.05;
    end
  end

  initial begin
    #40;
    if (reset_low == 0)
      rst_n = 1'b1;
  end

  initial begin
    #50;
    forever begin
      ref_in = 1'b1;
      #(RefPeriodNs / 2);
      ref_in = 1'b0;
      #(RefPeriodNs / 2);
    end
  end

  // Records
  real vmin = 1e9, vmax = -1e9;
  always #0.05 begin
    if (vctrl < vmin) vmin = vctrl;
    if (vctrl > vmax) vmax = vctrl;
  end

  always @(posedge ref_in) begin
    $fdisplay(fd, "r %0.6f %0.6f %0.6f %0d %0.4f", $realtime, vmin, vmax, lock, vddh);
    vmin = 1e9;
    vmax = -1e9;
  end
  always @(posedge fb) $fdisplay(fd, "f %0.6f", $realtime);
  always @(posedge clkout) $fdisplay(fd, "c %0.6f", $realtime);

  initial begin
    wait (dut.ready);
    #(stop_us * 1000.0);
    $fclose(fd);
    $finish;
  end

endmodule
