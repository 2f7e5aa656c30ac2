`timescale 1ns/1fs

// Real-number model of the nostarve loop. The pfd, the vco and the divider are
// event driven; the loop filter is integrated by backward Euler on a fixed 50 ps
// step, with the pump's charge in each step taken from the exact pfd edge times.
// Every block's behaviour comes from a parameter file that the model bench
// writes from block simulations at one corner, and the lock detector is the RTL.
// The parameter file is PARAMS, or the plusarg +nostarve_params=FILE.
module nostarve_model #(
  parameter string PARAMS = "model.params"
) (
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
  localparam int MaxRows = 512;

  // Parameter file
  localparam int VcoHz = 0, PumpUp = 1, PumpDn = 2, LeakCp = 3, LeakVctrl = 4,
                 LeakVc1 = 5, C1Table = 6, StartUp = 7, StartDn = 8, StartOffset = 9,
                 Tables = 10;

  real table_x [Tables][MaxRows];
  real table_y [Tables][MaxRows];
  int  table_rows [Tables];

  real vdd, vddh_nominal, r1, r2, c2, c3, t_rst, t_on_up, t_on_dn, q_tail_up, q_tail_dn;
  bit  ready = 1'b0;

  function automatic string table_name(int index);
    case (index)
      VcoHz:     return "vco_hz";
      PumpUp:    return "pump_up_a";
      PumpDn:    return "pump_dn_a";
      LeakCp:    return "leak_cp_a";
      LeakVctrl: return "leak_vctrl_a";
      LeakVc1:   return "leak_vc1_a";
      C1Table:   return "c1_f";
      StartUp:   return "start_up";
      StartDn:   return "start_dn";
      default:   return "start_offset";
    endcase
  endfunction

  function automatic int table_index(string name);
    for (int k = 0; k < Tables; k++)
      if (table_name(k) == name)
        return k;
    return -1;
  endfunction

  localparam int Scalars = 11;
  real scalar [Scalars];
  bit  scalar_given [Scalars];

  function automatic string scalar_name(int index);
    case (index)
      0:       return "vdd";
      1:       return "vddh";
      2:       return "r1_ohm";
      3:       return "r2_ohm";
      4:       return "c2_f";
      5:       return "c3_f";
      6:       return "t_rst_s";
      7:       return "t_on_up_s";
      8:       return "t_on_dn_s";
      9:       return "q_tail_up_c";
      default: return "q_tail_dn_c";
    endcase
  endfunction

  function automatic int scalar_index(string name);
    for (int k = 0; k < Scalars; k++)
      if (scalar_name(k) == name)
        return k;
    return -1;
  endfunction

  // Words of a line, at most four
  // Icarus and Verilator count $sscanf conversions differently at the end of a
  // line, so lines are split here and each word is checked on its own.
  string words [4];

  task automatic split(input string line, output int count);
    string letter;
    bit in_word;
    count = 0;
    in_word = 1'b0;
    for (int k = 0; k < 4; k++)
      words[k] = "";
    for (int k = 0; k < line.len(); k++) begin
      letter = line.substr(k, k);
      if (letter == " " || letter == "\t" || letter == "\n" || letter == "\015") begin
        in_word = 1'b0;
      end else begin
        if (!in_word) begin
          count++;
          in_word = 1'b1;
        end
        if (count <= 4)
          words[count - 1] = {words[count - 1], letter};
      end
    end
  endtask

  // Icarus orders strings wrongly in < and >, so digits are matched one by one
  function automatic bit is_digit(string letter);
    string digits;
    digits = "0123456789";
    for (int k = 0; k < 10; k++)
      if (letter == digits.substr(k, k))
        return 1'b1;
    return 1'b0;
  endfunction

  // A number is [sign] digits [. digits] [e [sign] digits], with a digit in
  // its mantissa and, if it has one, in its exponent
  function automatic bit is_number(string text);
    string letter;
    int part;
    bit mantissa_digit, exponent_digit;
    part = 0;
    mantissa_digit = 1'b0;
    exponent_digit = 1'b0;
    for (int k = 0; k < text.len(); k++) begin
      letter = text.substr(k, k);
      if (is_digit(letter)) begin
        if (part < 3)
          mantissa_digit = 1'b1;
        else
          exponent_digit = 1'b1;
        if (part == 3)
          part = 4;
      end else if (letter == "+" || letter == "-") begin
        if (!(k == 0 || (part == 3 && !exponent_digit)))
          return 1'b0;
      end else if (letter == ".") begin
        if (part >= 2)
          return 1'b0;
        part = 2;
      end else if (letter == "e" || letter == "E") begin
        if (part >= 3 || !mantissa_digit)
          return 1'b0;
        part = 3;
      end else begin
        return 1'b0;
      end
    end
    return mantissa_digit && (part < 3 || exponent_digit);
  endfunction

  task automatic to_real(input string text, output real value, output bit ok);
    ok = is_number(text);
    if (ok)
      ok = $sscanf(text, "%f", value) == 1;
  endtask

  task automatic to_int(input string text, output int value, output bit ok);
    string letter;
    ok = text.len() > 0;
    for (int k = 0; k < text.len(); k++) begin
      letter = text.substr(k, k);
      if (!is_digit(letter))
        ok = 1'b0;
    end
    if (ok)
      ok = $sscanf(text, "%d", value) == 1;
  endtask

  task automatic read_params(input string path);
    int fd, count, rows, index, line_number;
    string line, word1, word2, word3;
    real value, x, y;
    bit ok, ok_y;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "nostarve_model: cannot open parameter file %s", path);
    for (int k = 0; k < Tables; k++)
      table_rows[k] = 0;
    for (int k = 0; k < Scalars; k++)
      scalar_given[k] = 1'b0;
    line_number = 0;

    while ($fgets(line, fd) > 0) begin
      line_number++;
      split(line, count);
      word1 = words[0];
      word2 = words[1];
      word3 = words[2];
      if (count < 1 || word1.substr(0, 0) == "#")
        continue;

      if (word1 == "table") begin
        index = count == 3 ? table_index(word2) : -1;
        ok = 1'b0;
        if (index >= 0)
          to_int(word3, rows, ok);
        if (!ok || rows < 2 || rows > MaxRows || table_rows[index] != 0)
          $fatal(1, "nostarve_model: %s line %0d: bad table line: %s", path, line_number, line);
        for (int row = 0; row < rows; row++) begin
          line_number++;
          if ($fgets(line, fd) <= 0)
            $fatal(1, "nostarve_model: %s: table %s ends after %0d rows", path, word2, row);
          split(line, count);
          ok = 1'b0;
          ok_y = 1'b0;
          if (count == 2) begin
            to_real(words[0], x, ok);
            to_real(words[1], y, ok_y);
          end
          if (!ok || !ok_y)
            $fatal(1, "nostarve_model: %s line %0d: bad table row: %s", path, line_number, line);
          if (row > 0 && x <= table_x[index][row - 1])
            $fatal(1, "nostarve_model: %s line %0d: table %s does not rise", path, line_number, word2);
          table_x[index][row] = x;
          table_y[index][row] = y;
        end
        table_rows[index] = rows;
      end else begin
        index = scalar_index(word1);
        ok = 1'b0;
        if (count == 2)
          to_real(word2, value, ok);
        if (!ok)
          $fatal(1, "nostarve_model: %s line %0d: bad line: %s", path, line_number, line);
        if (index < 0)
          $fatal(1, "nostarve_model: %s line %0d: unknown parameter %s", path, line_number, word1);
        if (scalar_given[index])
          $fatal(1, "nostarve_model: %s line %0d: %s given twice", path, line_number, word1);
        scalar[index] = value;
        scalar_given[index] = 1'b1;
      end
    end
    $fclose(fd);

    for (int k = 0; k < Scalars; k++)
      if (!scalar_given[k])
        $fatal(1, "nostarve_model: %s: missing parameter %s", path, scalar_name(k));
    for (int k = 0; k < Tables; k++)
      if (table_rows[k] == 0)
        $fatal(1, "nostarve_model: %s: missing table %s", path, table_name(k));

    vdd = scalar[0];
    vddh_nominal = scalar[1];
    r1 = scalar[2];
    r2 = scalar[3];
    c2 = scalar[4];
    c3 = scalar[5];
    t_rst = scalar[6] * 1e9;
    t_on_up = scalar[7] * 1e9;
    t_on_dn = scalar[8] * 1e9;
    q_tail_up = scalar[9];
    q_tail_dn = scalar[10];
    if (!(r1 > 0 && r2 > 0 && c2 > 0 && c3 > 0 && t_rst > 0))
      $fatal(1, "nostarve_model: %s: R1, R2, C2, C3 and t_rst must be positive", path);
  endtask

  // Linear interpolation, held at the ends
  function automatic real lookup(int index, real x);
    int low, high, middle;
    low = 0;
    high = table_rows[index] - 1;
    if (x <= table_x[index][low])
      return table_y[index][low];
    if (x >= table_x[index][high])
      return table_y[index][high];
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (table_x[index][middle] <= x)
        low = middle;
      else
        high = middle;
    end
    return table_y[index][low] + (table_y[index][high] - table_y[index][low])
           * (x - table_x[index][low]) / (table_x[index][high] - table_x[index][low]);
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("nostarve_params=%s", path))
      path = PARAMS;
    read_params(path);
    ready = 1'b1;
  end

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
      up_on_ns += overlap(up_since + t_on_up, $realtime);
      tails_up += q_tail_up;
      up = 1'b0;
    end
  endtask

  task automatic dn_off();
    if (dn) begin
      dn_on_ns += overlap(dn_since + t_on_dn, $realtime);
      tails_dn += q_tail_dn;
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
      #(t_rst);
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
      up_on_ns += overlap(up_since + t_on_up, now);
    if (dn)
      dn_on_ns += overlap(dn_since + t_on_dn, now);

    h = (now - step_start) * 1e-9;
    g1 = 1.0 / r1;
    g2 = 1.0 / r2;
    c1 = lookup(C1Table, vh - v_c1);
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
    i_pump = (up_share * lookup(PumpUp, v_cp) + tails_up / h) * ready_up
             - (dn_share * lookup(PumpDn, v_cp) + tails_dn / h) * ready_dn
             - off_share * lookup(LeakCp, v_cp);

    r_cp = c3 / h * v_cp + i_pump;
    r_ctrl = c2 / h * v_ctrl - lookup(LeakVctrl, v_ctrl);
    r_c1 = c1 / h * (v_c1 + vh - vddh_last) - lookup(LeakVc1, v_c1);
    d1 = c3 / h + g2;
    d3 = c1 / h + g1;
    v_ctrl = (r_ctrl + g2 * r_cp / d1 + g1 * r_c1 / d3)
             / (c2 / h + g1 + g2 - g2 * g2 / d1 - g1 * g1 / d3);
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
