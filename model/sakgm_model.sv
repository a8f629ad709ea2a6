// sakgm real-number model

`timescale 1ns / 1ps

module sakgm_model (
  input  logic       clk,
  input  logic [5:0] code,
  input  logic       sc_en,
  input  logic       ref_en,
  input  logic       cmp_en,
  input  logic       strobe_en,
  input  logic       bias_hold,
  output logic       cmp,
  output logic       core_ok
);

  localparam real DecisionNs = 2.0;
  localparam int Entries = 67;
  localparam int Name = 20;

  // Operating conditions, set by the bench
  real vdd = 0.0;
  real temp = 25.0;
  real offset_added = 0.0;

  // Block figures at the corner (vdd0, temp0)
  real vdd0, temp0;
  real r_base, r_bit0, r_bit1, r_bit2, r_bit3, r_bit4, r_bit5;
  real g_code0, g_code32, g_code63;
  real i_code0, i_code32, i_code63;
  real k_code0, k_code32, k_code63;
  real eta_code16, eta_code32, eta_code48;
  real ped_r_code16, ped_r_code32, ped_r_code48;
  real fclk_base, fclk_fast;
  real eta_fast_code16, eta_fast_code32, eta_fast_code48;
  real ped_r_fast_code16, ped_r_fast_code32, ped_r_fast_code48;
  real cref, vos, share;
  real vdd_core_ok, startup_ns;

  // Code-32 figures over supply at temp0 and over temperature at vdd0
  real vdd_low, vdd_mid, vdd_high, temp_low, temp_mid, temp_high;
  real r_vdd_low, r_vdd_mid, r_vdd_high, r_temp_low, r_temp_mid, r_temp_high;
  real g_vdd_low, g_vdd_mid, g_vdd_high, g_temp_low, g_temp_mid, g_temp_high;
  real i_vdd_low, i_vdd_mid, i_vdd_high, i_temp_low, i_temp_mid, i_temp_high;
  real k_vdd_low, k_vdd_mid, k_vdd_high, k_temp_low, k_temp_mid, k_temp_high;

  // Present state
  real resistance, branch, copy_ratio, gm_r, eta, ped_r;
  real gm = 0.0;
  real gm_out = 0.0;
  real vr = 0.0;
  real v1 = 0.0;
  real vsense = 0.0;
  real vsc_h = 0.0;
  real vr_h = 0.0;
  real period = 0.0;
  logic loaded = 1'b0;
  logic supply_ok = 1'b0;
  realtime last_rise = 0.0;
  logic [8*Name-1:0] seen [$];

  // Interpolate through three points
  function automatic real quadratic(input real x, input real x0, input real x1, input real x2,
                                    input real y0, input real y1, input real y2);
    return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
         + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
         + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  // Follow codes 0, 32 and 63
  function automatic real over_code(input int value, input real y0, input real y32, input real y63);
    return quadratic(real'(value), 0.0, 32.0, 63.0, y0, y32, y63);
  endfunction

  // Follow codes 16, 32 and 48, where the held levels are simulated, and the clock
  // Both held-level figures are simulated at fclk_base and fclk_fast and move linearly with the
  // clock between them, as the track-and-hold's lag behind the rising node does.
  function automatic real along_clock(input real base, input real fast);
    real fclk;
    fclk = period > 0.0 ? 1.0 / period : fclk_base;
    return base + (fast - base) * (fclk - fclk_base) / (fclk_fast - fclk_base);
  endfunction

  function automatic real eta_at(input int value);
    return along_clock(quadratic(real'(value), 16.0, 32.0, 48.0, eta_code16, eta_code32, eta_code48),
                       quadratic(real'(value), 16.0, 32.0, 48.0, eta_fast_code16, eta_fast_code32,
                                 eta_fast_code48));
  endfunction

  function automatic real pedestal_at(input int value);
    return along_clock(quadratic(real'(value), 16.0, 32.0, 48.0, ped_r_code16, ped_r_code32, ped_r_code48),
                       quadratic(real'(value), 16.0, 32.0, 48.0, ped_r_fast_code16, ped_r_fast_code32,
                                 ped_r_fast_code48));
  endfunction

  // Scale a code-32 figure from (vdd0, temp0) to the present conditions
  function automatic real drift(input real v_low, input real v_mid, input real v_high,
                                input real t_low, input real t_mid, input real t_high);
    return quadratic(vdd, vdd_low, vdd_mid, vdd_high, v_low, v_mid, v_high)
         / quadratic(vdd0, vdd_low, vdd_mid, vdd_high, v_low, v_mid, v_high)
         * quadratic(temp, temp_low, temp_mid, temp_high, t_low, t_mid, t_high)
         / quadratic(temp0, temp_low, temp_mid, temp_high, t_low, t_mid, t_high);
  endfunction

  // Core figures at a code and the present conditions
  function automatic real resistance_at(input int value);
    logic [5:0] bits;
    bits = value[5:0];
    return (r_base + bits[0] * r_bit0 + bits[1] * r_bit1 + bits[2] * r_bit2
            + bits[3] * r_bit3 + bits[4] * r_bit4 + bits[5] * r_bit5)
         * drift(r_vdd_low, r_vdd_mid, r_vdd_high, r_temp_low, r_temp_mid, r_temp_high);
  endfunction

  function automatic real gm_r_at(input int value);
    return over_code(value, g_code0, g_code32, g_code63)
         * drift(g_vdd_low, g_vdd_mid, g_vdd_high, g_temp_low, g_temp_mid, g_temp_high);
  endfunction

  function automatic real branch_at(input int value);
    return over_code(value, i_code0, i_code32, i_code63)
         * drift(i_vdd_low, i_vdd_mid, i_vdd_high, i_temp_low, i_temp_mid, i_temp_high);
  endfunction

  function automatic real copy_ratio_at(input int value);
    return over_code(value, k_code0, k_code32, k_code63)
         * drift(k_vdd_low, k_vdd_mid, k_vdd_high, k_temp_low, k_temp_mid, k_temp_high);
  endfunction

  // Read one table entry
  task automatic set(input logic [8*Name-1:0] name, input real value);
    case (name)
      "vdd0":         vdd0 = value;
      "temp0":        temp0 = value;
      "r_base":       r_base = value;
      "r_bit0":       r_bit0 = value;
      "r_bit1":       r_bit1 = value;
      "r_bit2":       r_bit2 = value;
      "r_bit3":       r_bit3 = value;
      "r_bit4":       r_bit4 = value;
      "r_bit5":       r_bit5 = value;
      "g_code0":      g_code0 = value;
      "g_code32":     g_code32 = value;
      "g_code63":     g_code63 = value;
      "i_code0":      i_code0 = value;
      "i_code32":     i_code32 = value;
      "i_code63":     i_code63 = value;
      "k_code0":      k_code0 = value;
      "k_code32":     k_code32 = value;
      "k_code63":     k_code63 = value;
      "cref":         cref = value;
      "eta_code16":   eta_code16 = value;
      "eta_code32":   eta_code32 = value;
      "eta_code48":   eta_code48 = value;
      "ped_r_code16": ped_r_code16 = value;
      "ped_r_code32": ped_r_code32 = value;
      "ped_r_code48": ped_r_code48 = value;
      "fclk_base":    fclk_base = value;
      "fclk_fast":    fclk_fast = value;
      "eta_fast_code16":   eta_fast_code16 = value;
      "eta_fast_code32":   eta_fast_code32 = value;
      "eta_fast_code48":   eta_fast_code48 = value;
      "ped_r_fast_code16": ped_r_fast_code16 = value;
      "ped_r_fast_code32": ped_r_fast_code32 = value;
      "ped_r_fast_code48": ped_r_fast_code48 = value;
      "vos":          vos = value;
      "share":        share = value;
      "vdd_core_ok":  vdd_core_ok = value;
      "startup_ns":   startup_ns = value;
      "vdd_low":      vdd_low = value;
      "vdd_mid":      vdd_mid = value;
      "vdd_high":     vdd_high = value;
      "temp_low":     temp_low = value;
      "temp_mid":     temp_mid = value;
      "temp_high":    temp_high = value;
      "r_vdd_low":    r_vdd_low = value;
      "r_vdd_mid":    r_vdd_mid = value;
      "r_vdd_high":   r_vdd_high = value;
      "r_temp_low":   r_temp_low = value;
      "r_temp_mid":   r_temp_mid = value;
      "r_temp_high":  r_temp_high = value;
      "g_vdd_low":    g_vdd_low = value;
      "g_vdd_mid":    g_vdd_mid = value;
      "g_vdd_high":   g_vdd_high = value;
      "g_temp_low":   g_temp_low = value;
      "g_temp_mid":   g_temp_mid = value;
      "g_temp_high":  g_temp_high = value;
      "i_vdd_low":    i_vdd_low = value;
      "i_vdd_mid":    i_vdd_mid = value;
      "i_vdd_high":   i_vdd_high = value;
      "i_temp_low":   i_temp_low = value;
      "i_temp_mid":   i_temp_mid = value;
      "i_temp_high":  i_temp_high = value;
      "k_vdd_low":    k_vdd_low = value;
      "k_vdd_mid":    k_vdd_mid = value;
      "k_vdd_high":   k_vdd_high = value;
      "k_temp_low":   k_temp_low = value;
      "k_temp_mid":   k_temp_mid = value;
      "k_temp_high":  k_temp_high = value;
      default: $fatal(1, "sakgm_model: unknown parameter %0s", name);
    endcase
  endtask

  // Read the table named by +model_params, one "name value" a line, # for comments
  task automatic load(input string path);
    int file, status;
    string line;
    logic [8*Name-1:0] name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sakgm_model: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() > 0 && line.substr(0, 0) != "#" && line != "\n") begin
        status = $sscanf(line, "%s %f", name, value);
        if (status != 2) $fatal(1, "sakgm_model: unreadable line in %s: %s", path, line);
        foreach (seen[i]) if (seen[i] == name) $fatal(1, "sakgm_model: %0s given twice in %s", name, path);
        set(name, value);
        seen.push_back(name);
      end
    end
    $fclose(file);
    if (seen.size() != Entries)
      $fatal(1, "sakgm_model: %0d entries in %s, expected %0d", seen.size(), path, Entries);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "sakgm_model: no +model_params given");
    load(path);
    vdd = vdd0;
    temp = temp0;
    loaded = 1'b1;
  end

  // Core: R from the trim string, gm = (gm R of the pair) / R
  always @(code or core_ok or vdd or temp or loaded) begin
    if (loaded) begin
      resistance = resistance_at(code);
      gm_r       = gm_r_at(code);
      branch     = branch_at(code);
      copy_ratio = copy_ratio_at(code);
      gm = core_ok ? gm_r / resistance : 0.0;
      vr = core_ok ? branch * resistance : 0.0;
    end
  end

  // Outputs: the core's gm, or the value that they held when bias_hold rose
  always @(gm or bias_hold) if (bias_hold === 1'b0) gm_out = gm;

  // Start-up sense, high startup_ns after the supply reaches vdd_core_ok, low at once below it
  always @(vdd or loaded) supply_ok = loaded && vdd >= vdd_core_ok;

  initial core_ok = 1'b0;

  always @(posedge supply_ok) begin : start_up
    #(startup_ns);
    if (supply_ok) core_ok = 1'b1;
  end

  always @(negedge supply_ok) begin
    disable start_up;
    core_ok = 1'b0;
  end

  // Clock period, for R_sc = 1/(fclk Cref)
  always @(posedge clk) begin
    if (last_rise > 0.0) period = ($realtime - last_rise) * 1e-9;
    last_rise = $realtime;
  end

  // Sense node at the end of phi1 (clk falling), and the decision in phi2
  //
  // Each cycle the node keeps share = Ch/(Ch + Cref) of its error. eta carries the
  // track-and-hold's lag behind the node's rise in phi1 and the sense side's pedestal. ped_r is
  // the held vr less vr's operating point, which holds the vr side's pedestal and vr's own dip
  // while the block switches. Both are simulated at codes 16, 32 and 48 and at two clocks,
  // because neither scales with the current. The latch holds cmp between strobes.
  initial cmp = 1'b0;

  always @(negedge clk) begin
    if (loaded && sc_en && period > 0.0) begin
      eta = eta_at(code);
      ped_r = pedestal_at(code);
      v1 = (ref_en && core_ok) ? eta * copy_ratio * branch * period / cref : 0.0;
      vsense = share * vsense + (1.0 - share) * v1;
      vsc_h = vsense;
      vr_h = vr + ped_r;
      if (strobe_en && cmp_en) #(DecisionNs) cmp = vr_h - vsc_h > vos + offset_added;
    end
  end

endmodule
