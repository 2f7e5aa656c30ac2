`timescale 1ns/1fs

// Real-number model of the nostarve loop. The pfd, the vco and the divider are
// event driven; the loop filter is integrated by backward Euler on a fixed 50 ps
// step, with the pump's charge in each step taken from the exact pfd edge times.
// Every block's behaviour comes from nostarve_params.svh, which the model bench
// generates from block simulations at one corner and which the compile finds
// on its include path (-I); the lock detector is the RTL.
module nostarve_model (
  input  logic ref_in,
  input  logic rst_n,
  input  real  vddh,
  output logic clkout,
  output logic fb,
  output logic lock,
  output logic ref_active,
  output real  vctrl,
  output real  vc1
);

  localparam real StepNs = 0.05;

  // Block parameters
  // A missing include, constant or table row fails the compile.
  `include "nostarve_params.svh"

  localparam real TRstNs = TRstS * 1e9;
  localparam real TOnUpNs = TOnUpS * 1e9;
  localparam real TOnDnNs = TOnDnS * 1e9;

  // The testbenches take the rail from vddh_nominal and start on ready
  localparam real vddh_nominal = Vddh;
  bit ready = 1'b0;

  // Values that the compile does not check
  initial begin
    if (!(R1Ohm > 0 && R2Ohm > 0 && C2F > 0 && C3F > 0 && TRstS > 0))
      $fatal(1, "nostarve_model: R1, R2, C2, C3 and t_rst must be positive");
    for (int index = 0; index < Tables; index++) begin
      if (table_rows[index] < 2)
        $fatal(1, "nostarve_model: table %0d has under 2 rows", index);
      for (int row = table_first[index] + 1; row < table_first[index] + table_rows[index]; row++)
        if (table_x[row] <= table_x[row - 1])
          $fatal(1, "nostarve_model: table %0d does not rise at row %0d", index, row - table_first[index]);
    end
    ready = 1'b1;
  end

  // Linear interpolation, held at the ends
  function automatic real lookup(int index, real x);
    int low, high, middle;
    low = table_first[index];
    high = low + table_rows[index] - 1;
    if (x <= table_x[low])
      return table_y[low];
    if (x >= table_x[high])
      return table_y[high];
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (table_x[middle] <= x)
        low = middle;
      else
        high = middle;
    end
    return table_y[low] + (table_y[high] - table_y[low])
           * (x - table_x[low]) / (table_x[high] - table_x[low]);
  endfunction

  // Filter state
  real v_cp = 0.0, v_ctrl = 0.0, v_c1 = 0.0;
  real vddh_last;
  bit  started = 1'b0;

  assign vctrl = v_ctrl;
  assign vc1 = v_c1;

  // PFD
  // ref_active holds the pfd in reset as the buffer does in the IP. Each output
  // keeps the time it rose; the pump conducts from t_on after that until it falls.
  logic up = 1'b0, dn = 1'b0;
  real up_since, dn_since;
  real step_start = 0.0;
  real up_on_ns = 0.0, dn_on_ns = 0.0;
  real tails_up = 0.0, tails_dn = 0.0;

  function automatic real overlap(real from, real to);
    real start;
    start = from > step_start ? from : step_start;
    return to > start ? to - start : 0.0;
  endfunction

  task automatic up_off();
    if (up) begin
      up_on_ns += overlap(up_since + TOnUpNs, $realtime);
      tails_up += QTailUpC;
      up = 1'b0;
    end
  endtask

  task automatic dn_off();
    if (dn) begin
      dn_on_ns += overlap(dn_since + TOnDnNs, $realtime);
      tails_dn += QTailDnC;
      dn = 1'b0;
    end
  endtask

  always @(posedge ref_in)
    if (ready && ref_active && !up) begin
      up = 1'b1;
      up_since = $realtime;
    end

  always @(posedge fb)
    if (ready && ref_active && !dn) begin
      dn = 1'b1;
      dn_since = $realtime;
    end

  always @(negedge ref_active) begin
    up_off();
    dn_off();
  end

  // Both outputs high: the reset gate clears them t_rst later
  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(TRstNs);
      up_off();
      dn_off();
    end

  // Loop filter
  // C1 is referred to vddh, so a change of vddh over a step moves vc1 with it
  // except for what R1 lets through. The pump currents and the leakage are
  // taken at the start of each step.
  always begin
    real h, g1, g2, c1, i_pump, up_share, dn_share, off_share, ready_up, ready_dn, d1, d3, r_cp, r_ctrl, r_c1, now, vh;
    wait (ready);
    #(StepNs);
    now = $realtime;
    vh = vddh;
    if (!started) begin
      vddh_last = vh;
      started = 1'b1;
    end
    if (up)
      up_on_ns += overlap(up_since + TOnUpNs, now);
    if (dn)
      dn_on_ns += overlap(dn_since + TOnDnNs, now);

    h = (now - step_start) * 1e-9;
    g1 = 1.0 / R1Ohm;
    g2 = 1.0 / R2Ohm;
    c1 = lookup(C1F, vh - v_c1);
    // the pump tables hold each side on with the other off, and leak_cp the
    // pump held off, so each state is weighted by its share of the step
    up_share = up_on_ns * 1e-9 / h;
    dn_share = dn_on_ns * 1e-9 / h;
    off_share = 1.0 - up_share - dn_share;
    if (off_share < 0.0)
      off_share = 0.0;
    // the bias lines charge their filter capacitors after power-up, so the
    // pump reaches its full current some 500 ns after time 0
    ready_up = lookup(StartUp, now * 1e-9);
    ready_dn = lookup(StartDn, now * 1e-9);
    i_pump = (up_share * lookup(PumpUpA, v_cp) + tails_up / h) * ready_up
             - (dn_share * lookup(PumpDnA, v_cp) + tails_dn / h) * ready_dn
             - off_share * lookup(LeakCpA, v_cp);

    r_cp = C3F / h * v_cp + i_pump;
    r_ctrl = C2F / h * v_ctrl - lookup(LeakVctrlA, v_ctrl);
    r_c1 = c1 / h * (v_c1 + vh - vddh_last) - lookup(LeakVc1A, v_c1);
    d1 = C3F / h + g2;
    d3 = c1 / h + g1;
    v_ctrl = (r_ctrl + g2 * r_cp / d1 + g1 * r_c1 / d3)
             / (C2F / h + g1 + g2 - g2 * g2 / d1 - g1 * g1 / d3);
    v_cp = (r_cp + g2 * v_ctrl) / d1;
    v_c1 = (r_c1 + g1 * v_ctrl) / d3;

    vddh_last = vh;
    step_start = now;
    up_on_ns = 0.0;
    dn_on_ns = 0.0;
    tails_up = 0.0;
    tails_dn = 0.0;
  end

  // VCO
  // Each half period is timed from the frequency at its start. Until the
  // offset leg has settled after power-up, its missing share of the current
  // is taken off the frequency at 0 V control, and below 10 MHz the ring is
  // taken as stopped.
  real frequency;

  initial begin
    clkout = 1'b0;
    wait (ready);
    forever begin
      frequency = lookup(VcoHz, v_ctrl)
                  - lookup(VcoHz, 0.0) * (1.0 - lookup(StartOffset, $realtime * 1e-9));
      if (frequency < 10e6) begin
        #1;
      end else begin
        #(0.5e9 / frequency);
        clkout = ~clkout;
      end
    end
  end

  // Divide by 8, three toggle stages
  // They start at 0, because rst_n may already be low at time 0 and then
  // gives no edge to reset them.
  logic div2 = 1'b0, div4 = 1'b0, div8 = 1'b0;

  assign fb = div8;

  always_ff @(posedge clkout or negedge rst_n)
    if (!rst_n)
      div2 <= 1'b0;
    else
      div2 <= ~div2;

  always_ff @(posedge div2 or negedge rst_n)
    if (!rst_n)
      div4 <= 1'b0;
    else
      div4 <= ~div4;

  always_ff @(posedge div4 or negedge rst_n)
    if (!rst_n)
      div8 <= 1'b0;
    else
      div8 <= ~div8;

  // Lock detector
  lockdetect detector (
    .clk(clkout),
    .rst_n(rst_n),
    .ref_in(ref_in),
    .fb_in(fb),
    .lock(lock),
    .ref_active(ref_active)
  );

endmodule
