// sakgm SAR testbench

`timescale 1ns / 1ps

module sakgm_sar_bench;

  localparam real Period = 20.0;
  localparam int RejoinAfter = 1;
  localparam int DoneAfter = 74;
  localparam int CoreToDone = 162 + DoneAfter;
  localparam int ReleaseToDone = 164 + DoneAfter;
  localparam int DoneTimeout = 400;
  localparam int Bits = 6;
  localparam int RecalWait = 48;
  localparam int SyncToStart = 2;
  localparam int StartToDone = 1 + RecalWait + 108 + DoneAfter;
  localparam real CorePhase = 2.0;
  localparam real LatchDelay = 12.0;
  localparam real MarginLsb = 0.1;
  localparam real GmTolerance = 1e-9;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        recal = 1'b0;
  logic        gate_open;
  logic        gclk;
  logic        model_cmp, model_core_ok;
  logic        stand_in_cmp = 1'b0;
  logic        stand_in_core_ok = 1'b0;
  logic        core_ok;
  logic        sar_clk, sar_rst_n, sar_recal, sar_cmp, sar_core_ok;
  logic [5:0]  code;
  logic        strobe_en, sc_en, cmp_en, ref_en, done, clk_en, bias_hold;
  logic [12:0] outputs;

  // Comparator and start-up sense, the model's or the stand-in's
  string comparator;
  bit use_model = 1'b0;

  // Inputs that the reset test drives to X
  bit clk_unknown = 1'b0;
  bit rst_n_unknown = 1'b0;
  bit recal_unknown = 1'b0;
  bit cmp_unknown = 1'b0;
  bit core_ok_unknown = 1'b0;

  int  target = 0;
  int  passed = 0;
  int  failed = 0;
  int  unknown_outputs = 0;
  int  wrong_codes = 0;
  int  gclk_edges = 0;
  int  clk_edges = 0;
  int  recal_edge = -100;
  int  decisions = 0;
  int  last_decision = 0;
  int  release_edge = 0;
  int  core_edge = 0;
  int  code_edge = 0;
  int  off_edge = 0;
  int  rejoin_edge = 0;
  int  done_edge = 0;
  int  strobe_edge = 0;
  bit  monitoring = 1'b0;
  bit  strobe_before = 1'b0;
  bit  done_prior = 1'b0;
  realtime clk_rise = 0.0;
  realtime reset_fall = -1.0;
  logic [5:0] code_before = 6'd32;
  logic sc_en_before = 1'b0;
  logic hold_before = 1'b0;
  logic done_before = 1'b0;
  real period_ns = Period;
  real nominal_cref = 0.0;
  real supply = 0.0;

  // Read the comparator's source
  initial begin
    if (!$value$plusargs("comparator=%s", comparator))
      $fatal(1, "sakgm_sar_bench: no +comparator given, stand_in or model");
    if (comparator == "model") use_model = 1'b1;
    else if (comparator != "stand_in")
      $fatal(1, "sakgm_sar_bench: +comparator=%s, expected stand_in or model", comparator);
  end

  sakgm_model model (
    .clk       (clk),
    .code      (code),
    .sc_en     (sc_en),
    .ref_en    (ref_en),
    .cmp_en    (cmp_en),
    .strobe_en (strobe_en),
    .bias_hold (bias_hold),
    .cmp       (model_cmp),
    .core_ok   (model_core_ok)
  );

  sakgm_sar sar (
    .clk       (sar_clk),
    .clk_free  (clk),
    .rst_n     (sar_rst_n),
    .recal     (sar_recal),
    .cmp       (sar_cmp),
    .core_ok   (sar_core_ok),
    .code      (code),
    .strobe_en (strobe_en),
    .sc_en     (sc_en),
    .cmp_en    (cmp_en),
    .ref_en    (ref_en),
    .done      (done),
    .clk_en    (clk_en),
    .bias_hold (bias_hold)
  );

  // Gather outputs into one vector
  //
  // Test $isunknown on this named vector only, because Icarus returns 1 for
  // $isunknown of any concatenation.
  assign outputs = {code, strobe_en, sc_en, cmp_en, ref_en, done, clk_en, bias_hold};

  // Run the reference through the kit clock gate, 50 MHz unless a test moves it
  always #(period_ns / 2) clk = ~clk;
  always @(clk or clk_en) if (!clk) gate_open = clk_en;
  assign gclk = clk & gate_open;

  // Stand in for the comparator latch
  //
  // The latch fires in the low phase of the strobe cycle and holds cmp until
  // the next strobe. Its decision lands after the next rising edge, as the
  // real latch's may at the slow corner, so that a decision taken in the
  // strobe cycle itself reads the previous bit's cmp.
  always @(negedge gclk) if (strobe_en) stand_in_cmp <= #(LatchDelay) code > target;

  // Feed the SAR, or X in place of an input
  assign core_ok     = use_model ? model_core_ok : stand_in_core_ok;
  assign sar_clk     = clk_unknown ? 1'bx : gclk;
  assign sar_rst_n   = rst_n_unknown ? 1'bx : rst_n;
  assign sar_recal   = recal_unknown ? 1'bx : recal;
  assign sar_cmp     = cmp_unknown ? 1'bx : use_model ? model_cmp : stand_in_cmp;
  assign sar_core_ok = core_ok_unknown ? 1'bx : core_ok;

  // Note the free clock's edges, the last recal change, the last reset and core_ok
  always @(posedge clk) begin
    clk_edges <= clk_edges + 1;
    clk_rise = $realtime;
  end

  always @(recal) recal_edge = clk_edges;
  always @(negedge rst_n) reset_fall = $realtime;
  always @(posedge core_ok) core_edge = gclk_edges;

  // Check that clk_en moves only at a clock edge or at a reset
  always @(clk_en) begin
    if (monitoring && $realtime != clk_rise && $realtime != reset_fall)
      fail($sformatf("clk_en changed %0.3f ns after a clock edge", $realtime - clk_rise));
  end

  // Count gated clock edges and decisions
  //
  // A decision is due at the edge that ends the cycle after a strobe cycle.
  // A reset in between drops sc_en and cancels it.
  always @(posedge gclk) begin
    gclk_edges <= gclk_edges + 1;
    strobe_before <= strobe_en;
    if (monitoring && strobe_en && strobe_before) fail("strobe_en high for more than one cycle");
    if (strobe_before && sc_en === 1'b1) begin
      if (decisions > 0 && decisions < Bits && monitoring && gclk_edges - last_decision != bit_cycles(decisions))
        fail($sformatf("decision %0d came %0d cycles after the last", decisions + 1, gclk_edges - last_decision));
      decisions <= decisions + 1;
      last_decision <= gclk_edges;
    end
  end

  // Check invariants on every gated clock edge
  always @(posedge gclk) begin
    if (monitoring) begin
      if (done && clk_edges - recal_edge != SyncToStart) fail("gated clock still running after done");
      if (sc_en !== cmp_en || sc_en !== ref_en) fail("sc_en, cmp_en and ref_en differ");
      if (strobe_en && !sc_en) fail("strobe outside calibration");
      if (strobe_en && !bias_hold) fail("strobe with the output bias connected");
      if (!sc_en && decisions == Bits && gclk_edges - last_decision <= DoneAfter
          && bias_hold !== (gclk_edges - last_decision <= RejoinAfter))
        fail($sformatf("bias_hold %b %0d cycles after the last decision", bias_hold, gclk_edges - last_decision));
      if (bias_hold && !sc_en && !done_prior && !(decisions == Bits && gclk_edges - last_decision <= RejoinAfter))
        fail("output bias held outside calibration");
      if ($isunknown(outputs)) fail("unknown output");
    end
    done_prior <= done;
  end

  // Record the edges at which the end of the search steps
  //
  // Within a search the code may move only at a decision or when core_ok has
  // fallen.
  always @(negedge clk) begin
    if (code !== code_before) code_edge = gclk_edges;
    if (strobe_en) strobe_edge = gclk_edges;
    if (monitoring && code !== code_before && sc_en && sc_en_before && core_ok === 1'b1
        && gclk_edges - last_decision != 1)
      fail($sformatf("code moved from %0d to %0d away from a decision", code_before, code));
    if (!sc_en && sc_en_before) off_edge = gclk_edges;
    if (!bias_hold && hold_before) rejoin_edge = gclk_edges;
    if (done && !done_before) done_edge = gclk_edges;
    code_before = code;
    sc_en_before = sc_en;
    hold_before = bias_hold;
    done_before = done;
  end

  // Give the length of each bit in cycles, MSB first
  function automatic int bit_cycles(input int bit_number);
    case (bit_number)
      1:       return 24;
      2:       return 20;
      default: return 16;
    endcase
  endfunction

  task automatic fail(input string what);
    failed++;
    if (failed <= 20) $display("  FAIL at %0.1f ns: %s", $realtime, what);
    if (failed == 20) $display("  further failures counted, not shown");
  endtask

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else    fail(what);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  function automatic int unknown_bits;
    int found;
    found = 0;
    for (int i = 0; i < 13; i++) if ($isunknown(outputs[i])) found++;
    return found;
  endfunction

  task automatic count_unknown(input string when);
    int found;
    found = unknown_bits();
    unknown_outputs += found;
    check(found == 0, $sformatf("%0d unknown outputs %s (outputs %b)", found, when, outputs));
  endtask

  // Model equations at any code
  function automatic real trim_resistance(input int value);
    return model.resistance_at(value);
  endfunction

  function automatic real branch_current(input int value);
    return model.branch_at(value);
  endfunction

  function automatic real copy_ratio(input int value);
    return model.copy_ratio_at(value);
  endfunction

  function automatic real gm_at(input int value);
    return model.gm_r_at(value) / model.resistance_at(value);
  endfunction

  // Give the held vr side less the comparator's own offset
  function automatic real reference_side(input int value);
    return branch_current(value) * trim_resistance(value) + model.pedestal_at(value) - model.vos;
  endfunction

  // Give the settled sense level times Cref
  function automatic real sense_charge(input int value);
    return model.eta_at(value) * copy_ratio(value) * branch_current(value) * model.period;
  endfunction

  // Give the comparator input at a code, positive when the code is too large
  function automatic real comparator_input(input int value, input real offset);
    return reference_side(value) - sense_charge(value) / model.cref - offset;
  endfunction

  function automatic real lsb_at(input int value);
    int low;
    low = value > 62 ? 62 : value;
    return comparator_input(low + 1, 0.0) - comparator_input(low, 0.0);
  endfunction

  // Set Cref so that the comparator input crosses zero at a fractional code
  //
  // Both sides are taken linearly between the two nearest codes, and beyond
  // the ends from the last two.
  task automatic place_level(input real position);
    int low;
    real weight, reference, charge;
    low = $floor(position);
    if (low < 0) low = 0;
    if (low > 62) low = 62;
    weight = position - low;
    reference = (1.0 - weight) * reference_side(low) + weight * reference_side(low + 1);
    charge = (1.0 - weight) * sense_charge(low) + weight * sense_charge(low + 1);
    model.cref = charge / reference;
  endtask

  // Run the trim search on the model's equations
  task automatic ideal_code(input real offset, output int value, output real margin);
    int trial;
    real difference;
    value = 0;
    margin = 1.0;
    for (int b = Bits - 1; b >= 0; b--) begin
      trial = value | (1 << b);
      difference = comparator_input(trial, offset);
      if ((difference < 0.0 ? -difference : difference) < margin)
        margin = difference < 0.0 ? -difference : difference;
      if (!(difference > 0.0)) value = trial;
    end
  endtask

  // Check the code that the model's equations give, clear of every decision edge
  task automatic expect_code(input int goal, input real offset, input string what);
    int value;
    real margin, lsb;
    ideal_code(offset, value, margin);
    lsb = lsb_at(goal);
    check(value == goal, $sformatf("%s: model equations give code %0d, expected %0d", what, value, goal));
    check(margin >= MarginLsb * lsb,
          $sformatf("%s: %0.3f LSB from a decision edge", what, margin / lsb));
  endtask

  // Make the search end on a code, the model's level placed at a fractional code
  task automatic place(input real position, input int goal);
    if (use_model) place_level(position);
    else           target = goal;
  endtask

  task automatic aim(input real position, input int goal, input string what);
    place(position, goal);
    if (use_model) expect_code(goal, 0.0, what);
  endtask

  task automatic set_conditions(input real volts, input real celsius);
    supply = volts;
    model.vdd = volts;
    model.temp = celsius;
  endtask

  // Raise the start-up sense, the model's through its supply
  //
  // The model's supply rises so that core_ok rises just after a falling clk
  // edge. core_ok then never changes on the rising edge that samples it,
  // whatever startup_ns the table gives, and the edge counts stay exact.
  task automatic core_up;
    real delay;
    if (use_model) begin
      delay = CorePhase - model.startup_ns;
      while (delay < 0.0) delay += period_ns;
      @(negedge clk);
      #(delay) model.vdd = supply;
    end else begin
      stand_in_core_ok = 1'b1;
    end
  endtask

  // Drop the start-up sense, the model's by pulling its supply below vdd_core_ok
  task automatic core_down;
    if (use_model) model.vdd = model.vdd_core_ok - 0.1;
    else           stand_in_core_ok = 1'b0;
  endtask

  task automatic wait_core_ok(input string what);
    int waited;
    waited = 0;
    while (core_ok !== 1'b1 && waited < DoneTimeout) begin
      @(negedge clk);
      waited++;
    end
    check(core_ok === 1'b1, $sformatf("%s: core_ok rose", what));
  endtask

  // Raise the start-up sense and wait for core_ok
  task automatic raise_core(input string what);
    core_up();
    wait_core_ok(what);
  endtask

  task automatic check_reset_values(input string when);
    check(code == 6'd32, $sformatf("code %0d, not 32, %s", code, when));
    check(!done && !strobe_en && !bias_hold, $sformatf("done, strobe_en or bias_hold high %s", when));
    check(!sc_en && !cmp_en && !ref_en, $sformatf("enables high %s", when));
    check(clk_en === 1'b1, $sformatf("clk_en low %s", when));
  endtask

  task automatic assert_reset;
    @(negedge clk);
    #3 rst_n = 1'b0;
    decisions = 0;
    #1;
    check_reset_values("at once after rst_n fell");
    cycles(3);
    check_reset_values("with rst_n held low");
  endtask

  task automatic release_reset;
    #4 rst_n = 1'b1;
    release_edge = gclk_edges;
  endtask

  task automatic restart;
    assert_reset();
    release_reset();
  endtask

  // Wait for done and check its edge against the later of release and core_ok
  task automatic wait_done(input string what);
    int waited, expected;
    waited = 0;
    while (!done && waited < DoneTimeout) begin
      @(negedge clk);
      waited++;
    end
    expected = release_edge + ReleaseToDone;
    if (core_edge + CoreToDone > expected) expected = core_edge + CoreToDone;
    check(done === 1'b1, $sformatf("%s: done rose", what));
    check(gclk_edges == expected,
          $sformatf("%s: done after %0d cycles from release, expected %0d",
                    what, gclk_edges - release_edge, expected - release_edge));
    check(decisions == Bits, $sformatf("%s: %0d decisions, expected %0d", what, decisions, Bits));
  endtask

  task automatic check_final(input int expected, input string what);
    int frozen_edges;
    logic [5:0] frozen_code;
    real gm_expected, gm_error;
    check(code == expected, $sformatf("%s: code %0d, expected %0d", what, code, expected));
    check(!sc_en && !cmp_en && !ref_en, $sformatf("%s: enables still high after done", what));
    check(!clk_en && !strobe_en && !bias_hold,
          $sformatf("%s: clk_en, strobe_en or bias_hold high after done", what));
    check(code_edge <= off_edge, $sformatf("%s: code changed after the branches turned off", what));
    check(off_edge - strobe_edge == 2,
          $sformatf("%s: last strobe %0d cycles before the last decision's cycle, expected 1",
                    what, off_edge - strobe_edge - 1));
    check(rejoin_edge - off_edge == RejoinAfter,
          $sformatf("%s: bias_hold fell %0d cycles after the branches, expected %0d",
                    what, rejoin_edge - off_edge, RejoinAfter));
    check(done_edge - off_edge == DoneAfter,
          $sformatf("%s: done rose %0d cycles after the branches, expected %0d", what, done_edge - off_edge, DoneAfter));
    if (code !== expected) wrong_codes++;

    frozen_edges = gclk_edges;
    frozen_code = code;
    cycles(30);
    check(gclk_edges == frozen_edges, $sformatf("%s: gated clock ran on after done", what));
    check(code == frozen_code && done, $sformatf("%s: code or done moved after done", what));

    // Compare gm with the model's equations at the expected code
    if (use_model) begin
      gm_expected = gm_at(expected);
      gm_error = (model.gm - gm_expected) / gm_expected;
      check(model.gm > 0.0 && gm_error < GmTolerance && gm_error > -GmTolerance,
            $sformatf("%s: gm %0.4f uS, expected %0.4f uS at code %0d",
                      what, 1e6 * model.gm, 1e6 * gm_expected, expected));
      gm_error = (model.gm_out - gm_expected) / gm_expected;
      check(gm_error < GmTolerance && gm_error > -GmTolerance,
            $sformatf("%s: outputs at %0.4f uS after done, expected %0.4f uS",
                      what, 1e6 * model.gm_out, 1e6 * gm_expected));
    end
  endtask

  // Wait for done and check the end of the calibration
  task automatic check_done(input int expected, input string what);
    wait_done(what);
    check_final(expected, what);
  endtask

  // Run one calibration from a reset with the core already up
  task automatic calibrate(input int expected, input string what);
    restart();
    cycles(4);
    check(sc_en && cmp_en && ref_en, $sformatf("%s: enables high after reset", what));
    check_done(expected, what);
  endtask

  // Wait until the table is read and the model has a clock period
  task automatic start;
    wait (model.loaded === 1'b1);
    nominal_cref = model.cref;
    supply = model.vdd;
    cycles(3);
    if (model.period <= 0.0) $fatal(1, "sakgm_sar_bench: the model has no clock period");
  endtask

  // Change recal in the low phase, away from both clock edges
  task automatic set_recal(input logic level);
    @(negedge clk);
    #3 recal = level;
  endtask

  // Raise recal and follow the recalibration edge by edge until done rises again
  //
  // Each edge is taken as the gated edge count just before the falling edge
  // that follows it, and a decision as the edge that ends the cycle after a
  // strobe cycle. The model's outputs must keep their gm until the rejoin.
  task automatic recalibrate(input int old_code, input int expected, input string what);
    int free_start, start_edge, enable_edge, off_at, rejoin_at, done_at, hold_drops, waited;
    int decision_edges [Bits];
    int decision_count;
    bit strobe_prior, strobe_earlier, hold_prior, enables_prior, started, held_ok;
    real gm_held;
    gm_held = model.gm_out;
    set_recal(1'b1);
    free_start = clk_edges;
    start_edge = -1;
    enable_edge = -1;
    off_at = -1;
    rejoin_at = -1;
    done_at = -1;
    hold_drops = 0;
    decision_count = 0;
    started = 1'b0;
    strobe_prior = 1'b0;
    strobe_earlier = 1'b0;
    hold_prior = 1'b0;
    enables_prior = 1'b0;
    held_ok = 1'b1;
    waited = 0;
    while (done_at < 0 && waited < DoneTimeout + RecalWait + 10) begin
      @(negedge clk);
      waited++;
      if (bias_hold && use_model && model.gm_out != gm_held) held_ok = 1'b0;
      if (!started && !done) begin
        started = 1'b1;
        start_edge = gclk_edges;
        check(clk_edges - free_start == SyncToStart + 1,
              $sformatf("%s: started %0d clock edges after recal, expected %0d",
                        what, clk_edges - free_start, SyncToStart + 1));
        check(bias_hold && !sc_en && !cmp_en && !ref_en && code == old_code,
              $sformatf("%s: hold alone at the first edge (hold %b, enables %b, code %0d)",
                        what, bias_hold, sc_en, code));
      end else if (started) begin
        if (sc_en && !enables_prior && enable_edge < 0) begin
          enable_edge = gclk_edges;
          decisions = 0;
          check(code == 6'd32 && bias_hold && cmp_en && ref_en,
                $sformatf("%s: code %0d and hold %b as the enables rise", what, code, bias_hold));
        end
        if (strobe_earlier) begin
          if (decision_count < Bits) decision_edges[decision_count] = gclk_edges;
          decision_count++;
        end
        if (!sc_en && enables_prior) off_at = gclk_edges;
        if (!bias_hold && hold_prior) begin
          hold_drops++;
          rejoin_at = gclk_edges;
        end
        if (done) done_at = gclk_edges;
      end
      strobe_earlier = strobe_prior;
      strobe_prior = strobe_en;
      hold_prior = bias_hold;
      enables_prior = sc_en;
    end

    check(started && done_at > 0, $sformatf("%s: recalibration ran to done", what));
    check(enable_edge - start_edge == 1,
          $sformatf("%s: enables %0d edges after the start, expected 1", what, enable_edge - start_edge));
    check(decision_count == Bits,
          $sformatf("%s: %0d decisions, expected %0d", what, decision_count, Bits));
    if (decision_count == Bits) begin
      check(decision_edges[0] - enable_edge == RecalWait + bit_cycles(0),
            $sformatf("%s: first decision %0d edges after the enables, expected %0d",
                      what, decision_edges[0] - enable_edge, RecalWait + bit_cycles(0)));
      for (int i = 1; i < Bits; i++)
        check(decision_edges[i] - decision_edges[i - 1] == bit_cycles(i),
              $sformatf("%s: decision %0d after %0d edges", what, i + 1, decision_edges[i] - decision_edges[i - 1]));
      check(off_at == decision_edges[Bits - 1],
            $sformatf("%s: enables off %0d edges after the last decision", what, off_at - decision_edges[Bits - 1]));
      check(rejoin_at - decision_edges[Bits - 1] == RejoinAfter,
            $sformatf("%s: bias_hold fell %0d edges after the last decision", what, rejoin_at - decision_edges[Bits - 1]));
      check(done_at - decision_edges[Bits - 1] == DoneAfter,
            $sformatf("%s: done %0d edges after the last decision", what, done_at - decision_edges[Bits - 1]));
    end
    check(hold_drops == 1, $sformatf("%s: bias_hold fell %0d times, expected once", what, hold_drops));
    check(done_at - start_edge == StartToDone,
          $sformatf("%s: done %0d edges after the start, expected %0d", what, done_at - start_edge, StartToDone));
    if (use_model) check(held_ok, $sformatf("%s: outputs moved while held", what));
    check_final(expected, what);
  endtask

  // Lower recal after done and check that the gate lets one edge through
  task automatic lower_recal(input string what);
    int edges_before;
    logic [5:0] held_code;
    edges_before = gclk_edges;
    held_code = code;
    set_recal(1'b0);
    cycles(SyncToStart + 10);
    check(gclk_edges - edges_before == 1,
          $sformatf("%s: %0d gated edges as recal fell, expected 1", what, gclk_edges - edges_before));
    check(done && !bias_hold && !sc_en && code == held_code,
          $sformatf("%s: state moved as recal fell", what));
    check(!clk_en, $sformatf("%s: clk_en high after recal fell", what));
  endtask

  // Move the reference clock at a falling edge and let the model measure it
  task automatic set_period(input real nanoseconds);
    @(negedge clk);
    period_ns = nanoseconds;
    cycles(4);
  endtask

endmodule

module sakgm_sar_tb;

  localparam real OffsetVolts = 2e-3;
  localparam real OffsetLsb = 0.5;

  sakgm_sar_bench bench ();

  real corners [3][2] = '{'{1.08, -40.0}, '{1.2, 25.0}, '{1.32, 85.0}};

  function automatic string place_name(input real volts, input real celsius);
    return $sformatf("%0.2f V %0.0f C", volts, celsius);
  endfunction

  // Reset from power-up
  task automatic power_up;
    #1 bench.rst_n = 1'b0;
    #1 bench.count_unknown("before the first clock edge");
    bench.check_reset_values("before the first clock edge");
    bench.cycles(4);
    bench.count_unknown("with the clock running in reset");
    bench.check_reset_values("with the clock running in reset");
    bench.release_reset();
    bench.cycles(4);
    bench.count_unknown("after reset release");
    bench.check(bench.sc_en && bench.cmp_en && bench.ref_en && bench.clk_en, "enables high after reset release");

    bench.start();
    bench.raise_core("power-up");
    bench.monitoring = 1'b1;
  endtask

  // Calibrate to a level placed at a fractional code
  task automatic calibrate_at(input real position, input int goal, input string what);
    bench.aim(position, goal, what);
    bench.calibrate(goal, what);
  endtask

  // Sweep every target at one supply and temperature
  task automatic sweep(input real volts, input real celsius);
    string where;
    real cref_low, cref_high;
    int wrong_before;
    where = place_name(volts, celsius);
    wrong_before = bench.wrong_codes;
    cref_low = 1.0;
    cref_high = 0.0;
    bench.set_conditions(volts, celsius);
    for (int goal = 0; goal < 64; goal++) begin
      calibrate_at(goal == 63 ? 63.5 : goal + 0.5, goal, $sformatf("%s target %0d", where, goal));
      if (bench.model.cref < cref_low) cref_low = bench.model.cref;
      if (bench.model.cref > cref_high) cref_high = bench.model.cref;
    end

    // Place the level one and four codes beyond each end
    calibrate_at(-1.0, 0, $sformatf("%s one code below code 0", where));
    calibrate_at(-4.0, 0, $sformatf("%s four codes below code 0", where));
    calibrate_at(64.0, 63, $sformatf("%s one code above code 63", where));
    calibrate_at(67.0, 63, $sformatf("%s four codes above code 63", where));

    bench.model.cref = bench.nominal_cref;
    $display("progress: %s: 68 calibrations, %0d wrong codes, Cref %0.4f to %0.4f pF",
             where, bench.wrong_codes - wrong_before, 1e12 * cref_low, 1e12 * cref_high);
  endtask

  // Calibrate with an offset added to the comparator
  task automatic offset_case(input int goal, input real position, input real offset, input string where);
    string what;
    int base, moved;
    real margin;
    bench.place_level(position);
    bench.ideal_code(0.0, base, margin);
    bench.ideal_code(offset, moved, margin);
    what = $sformatf("%s target %0d, offset %0.3f mV", where, goal, 1e3 * offset);
    bench.check(base == goal, $sformatf("%s: code %0d without the offset", what, base));
    bench.check(offset > 0.0 ? moved > base : moved < base,
                $sformatf("%s: model equations give code %0d against %0d without it", what, moved, base));
    bench.expect_code(moved, offset, what);
    bench.model.offset_added = offset;
    bench.calibrate(moved, what);
    bench.model.offset_added = 0.0;
    $display("  %s: code %0d (%0d without it)", what, bench.code, base);
  endtask

  // Place the level where neither the code nor the moved code sits near a decision edge
  task automatic clear_position(input int goal, input real offset, output real position);
    int base, moved;
    real base_margin, moved_margin, best, trial;
    best = -1.0;
    position = goal + 0.5;
    for (int step = 0; step <= 10; step++) begin
      trial = goal + 0.25 + 0.05 * step;
      bench.place_level(trial);
      bench.ideal_code(0.0, base, base_margin);
      bench.ideal_code(offset, moved, moved_margin);
      if (base == goal && base_margin > best && moved_margin > best) begin
        best = base_margin < moved_margin ? base_margin : moved_margin;
        position = trial;
      end
    end
  endtask

  task automatic offsets(input real volts, input real celsius);
    int goals [5] = '{5, 20, 32, 47, 58};
    real lsb, position;
    string where;
    where = place_name(volts, celsius);
    bench.set_conditions(volts, celsius);
    foreach (goals[i]) begin
      clear_position(goals[i], OffsetVolts, position);
      offset_case(goals[i], position, OffsetVolts, where);
      clear_position(goals[i], -OffsetVolts, position);
      offset_case(goals[i], position, -OffsetVolts, where);

      // Half an LSB moves the code only from a level a quarter code from the edge
      bench.place_level(goals[i] + 0.5);
      lsb = bench.lsb_at(goals[i]);
      offset_case(goals[i], goals[i] + 0.75, OffsetLsb * lsb, where);
      offset_case(goals[i], goals[i] + 0.25, -OffsetLsb * lsb, where);
    end
    bench.model.cref = bench.nominal_cref;
  endtask

  // Drop core_ok some cycles into a calibration, then bring it back
  //
  // With rise_after above 0 the core is down through the reset and comes up
  // that many cycles after release, and after counts from its rise.
  task automatic core_dip(input int goal, input int rise_after, input int after, input int low_cycles,
                          input string where);
    string what;
    what = $sformatf("%s target %0d, core_ok low %0d cycles from %0d after %s", where, goal, low_cycles, after,
                     rise_after > 0 ? "it rose" : "release");
    bench.aim(goal + 0.5, goal, what);
    if (rise_after > 0) bench.core_down();
    bench.restart();
    if (rise_after > 0) begin
      bench.cycles(rise_after);
      bench.raise_core(what);
    end
    bench.cycles(after);
    #3 bench.core_down();
    #1 bench.check(bench.core_ok === 1'b0, $sformatf("%s: core_ok fell at once", what));

    // Check the restart once the synchronised drop reaches the sequence
    bench.cycles(3);
    bench.check(bench.code == 6'd32 && !bench.strobe_en && !bench.done && !bench.bias_hold,
                $sformatf("%s: search restarted", what));
    bench.check(bench.sc_en, $sformatf("%s: calibration stays enabled", what));
    bench.cycles(low_cycles);
    bench.check(bench.code == 6'd32 && !bench.strobe_en, $sformatf("%s: search held while core_ok low", what));

    bench.decisions = 0;
    bench.raise_core(what);
    bench.check_done(goal, what);
    $display("  %s: code %0d, done %0d cycles after core_ok", what, bench.code, bench.done_edge - bench.core_edge);
  endtask

  // Release reset with the core down, then bring it up at a chosen cycle
  task automatic early_release(input int goal, input int lead, input string where);
    string what;
    what = $sformatf("%s target %0d, released %0d cycles before power-up", where, goal, lead);
    bench.aim(goal + 0.5, goal, what);
    bench.core_down();
    bench.restart();
    bench.cycles(lead);
    bench.check(bench.code == 6'd32 && !bench.done && bench.decisions == 0 && !bench.bias_hold,
                $sformatf("%s: search waits for core_ok", what));
    if (lead >= 4) bench.check(bench.sc_en && bench.clk_en, $sformatf("%s: calibration enabled", what));
    bench.raise_core(what);
    bench.check_done(goal, what);
    $display("  %s: code %0d, done %0d cycles after core_ok", what, bench.code, bench.done_edge - bench.core_edge);
  endtask

  // Power up in reset and release it a few cycles either side of core_ok
  task automatic release_near_core_ok(input int goal, input int wait_cycles, input string where);
    string what;
    what = $sformatf("%s target %0d, released %0d cycles after the supply", where, goal, wait_cycles);
    bench.aim(goal + 0.5, goal, what);
    bench.core_down();
    bench.assert_reset();
    bench.core_up();
    bench.cycles(wait_cycles);
    bench.release_reset();
    bench.wait_core_ok(what);
    bench.check_done(goal, what);
    $display("  %s: code %0d, done %0d cycles after release, %0d after core_ok", what, bench.code,
             bench.done_edge - bench.release_edge, bench.done_edge - bench.core_edge);
  endtask

  // Pulse rst_n for 2 ns some cycles into a calibration
  task automatic reset_pulse(input int goal, input int after, input string where);
    string what;
    what = $sformatf("%s target %0d, 2 ns pulse on rst_n %0d cycles after release", where, goal, after);
    bench.aim(goal + 0.5, goal, what);
    bench.restart();
    bench.cycles(after);
    #7 bench.rst_n = 1'b0;
    #2 bench.rst_n = 1'b1;
    bench.release_edge = bench.gclk_edges;
    bench.decisions = 0;
    #0.5 bench.check_reset_values($sformatf("after the pulse (%s)", what));
    bench.check_done(goal, what);
    $display("  %s: code %0d", what, bench.code);
  endtask

  // Reset mid-search and calibrate to another target
  task automatic reset_retarget(input int first, input int second, input int after, input string where);
    string what;
    what = $sformatf("%s target %0d, reset %0d cycles after release, then target %0d",
                     where, first, after, second);
    bench.place(first + 0.5, first);
    bench.restart();
    bench.cycles(after);
    calibrate_at(second + 0.5, second, what);
    $display("  %s: code %0d", what, bench.code);
  endtask

  // Reset after done, with the gated clock stopped
  task automatic reset_after_done(input int first, input int second, input string where);
    string what;
    int frozen;
    what = $sformatf("%s reset after done at code %0d, then target %0d", where, first, second);
    calibrate_at(first + 0.5, first, what);
    bench.cycles(50);
    frozen = bench.gclk_edges;
    #3 bench.rst_n = 1'b0;
    #1;
    bench.check(bench.gclk_edges == frozen, $sformatf("%s: no gated clock edge before the reset", what));
    bench.check(!bench.done && bench.clk_en, $sformatf("%s: rst_n clears done and raises clk_en", what));
    bench.check(bench.code == 6'd32 && !bench.sc_en, $sformatf("%s: rst_n resets code and enables", what));
    bench.cycles(3);
    bench.check(bench.gclk_edges > frozen, $sformatf("%s: gated clock restarts in reset", what));
    bench.aim(second + 0.5, second, what);
    bench.decisions = 0;
    bench.release_reset();
    bench.check_done(second, what);
    $display("  %s: code %0d", what, bench.code);
  endtask

  // Calibrate, move the level and recalibrate to it
  task automatic recal_retarget(input int first, input real position, input int second, input string where);
    string what;
    int free_start;
    what = $sformatf("%s recal from %0d to %0d", where, first, second);
    calibrate_at(first + 0.5, first, what);
    bench.cycles(20);
    bench.aim(position, second, what);
    free_start = bench.clk_edges;
    bench.recalibrate(first, second, what);
    $display("  %s: code %0d, done %0d clock edges after recal", what, bench.code, bench.clk_edges - free_start);
    bench.lower_recal(what);
  endtask

  // Give the code that the model's equations reach at another clock period
  task automatic code_at_period(input real nanoseconds, output int value, output real margin);
    real measured;
    measured = bench.model.period;
    bench.model.period = 1e-9 * nanoseconds;
    bench.ideal_code(0.0, value, margin);
    bench.model.period = measured;
  endtask

  // Calibrate at 50 MHz, move the clock and recalibrate
  task automatic clock_step(input int goal, input real nanoseconds, input string where);
    string what;
    int moved, best_moved;
    real margin, best, position, gm_before;
    what = $sformatf("%s code %0d, clock to %0.2f MHz and recal", where, goal, 1e3 / nanoseconds);

    // Place the level clear of a decision edge at both periods
    best = -1.0;
    position = goal + 0.5;
    best_moved = goal;
    for (int step = 0; step <= 10; step++) begin
      bench.place_level(goal + 0.25 + 0.05 * step);
      code_at_period(nanoseconds, moved, margin);
      if (margin > best) begin
        best = margin;
        position = goal + 0.25 + 0.05 * step;
        best_moved = moved;
      end
    end
    calibrate_at(position, goal, what);
    gm_before = bench.model.gm_out;
    bench.set_period(nanoseconds);
    bench.expect_code(best_moved, 0.0, what);
    bench.check(best_moved != goal, $sformatf("%s: the clock step moves no code", what));
    bench.recalibrate(goal, best_moved, what);
    bench.lower_recal(what);
    $display("  %s: code %0d, gm moved by %0.2f%% for a clock step of %0.2f%%", what, bench.code,
             100.0 * (bench.model.gm_out / gm_before - 1.0), 100.0 * (bench.Period / nanoseconds - 1.0));
    bench.set_period(bench.Period);
  endtask

  // Raise recal during a power-up search and check that it is ignored
  task automatic recal_in_search(input int goal, input int after, input int high_cycles, input string where);
    string what;
    int frozen;
    what = $sformatf("%s target %0d, recal %0d cycles after release, high for %0d", where, goal, after, high_cycles);
    bench.aim(goal + 0.5, goal, what);
    bench.restart();
    bench.cycles(after);
    bench.set_recal(1'b1);
    if (high_cycles > 0) begin
      bench.cycles(high_cycles);
      bench.set_recal(1'b0);
    end
    bench.check_done(goal, what);
    frozen = bench.gclk_edges;
    bench.cycles(100);
    bench.check(bench.gclk_edges == frozen && bench.done, $sformatf("%s: no recalibration after done", what));
    if (bench.recal) bench.lower_recal(what);
    $display("  %s: code %0d", what, bench.code);
  endtask

  // Raise recal a few cycles before or after done
  task automatic recal_near_done(input int goal, input int offset, input string where);
    string what;
    int frozen;
    what = $sformatf("%s target %0d, recal %0d cycles from done", where, goal, offset);
    bench.aim(goal + 0.5, goal, what);
    bench.restart();
    bench.cycles(bench.ReleaseToDone + offset - 1);
    if (offset < 0) begin
      bench.set_recal(1'b1);
      bench.wait_done(what);
      frozen = bench.gclk_edges;
      bench.cycles(50);
      bench.check(bench.gclk_edges == frozen && bench.done, $sformatf("%s: recal before done ignored", what));
    end else begin
      bench.recalibrate(goal, goal, what);
    end
    bench.lower_recal(what);
    $display("  %s: code %0d", what, bench.code);
  endtask

  // Hold recal high through one recalibration and well past it
  task automatic recal_held(input int first, input int second, input string where);
    string what;
    int frozen;
    what = $sformatf("%s recal held high from %0d to %0d", where, first, second);
    calibrate_at(first + 0.5, first, what);
    bench.aim(second + 0.5, second, what);
    bench.recalibrate(first, second, what);
    bench.place(first + 0.5, first);
    frozen = bench.gclk_edges;
    bench.cycles(400);
    bench.check(bench.gclk_edges == frozen && bench.done && bench.code == second,
                $sformatf("%s: a second recalibration started", what));
    bench.lower_recal(what);
    bench.recalibrate(second, first, $sformatf("%s, raised again", what));
    bench.lower_recal(what);
    $display("  %s: one recalibration while high, code %0d after the next", what, bench.code);
  endtask

  // Start a recalibration to a new level and step some cycles into it
  task automatic into_recal(input int first, input int second, input int after, input string what);
    calibrate_at(first + 0.5, first, what);
    bench.aim(second + 0.5, second, what);
    bench.set_recal(1'b1);
    while (bench.done) @(negedge bench.clk);
    if (after > 0) begin
      @(negedge bench.clk);
      bench.decisions = 0;
      bench.cycles(after - 1);
    end
  endtask

  // Pulse rst_n some cycles into a recalibration
  task automatic reset_in_recal(input int first, input int second, input int after, input logic recal_after,
                                input string where);
    string what;
    int frozen;
    what = $sformatf("%s rst_n low %0d cycles into a recal from %0d to %0d, recal %b after it",
                     where, after, first, second, recal_after);
    into_recal(first, second, after, what);
    @(negedge bench.clk);
    #3 bench.rst_n = 1'b0;
    bench.decisions = 0;
    #1 bench.check_reset_values($sformatf("at once (%s)", what));
    bench.recal = recal_after;
    bench.cycles(3);
    bench.check_reset_values($sformatf("in reset (%s)", what));
    bench.release_reset();
    bench.check_done(second, what);
    frozen = bench.gclk_edges;
    bench.cycles(50);
    bench.check(bench.gclk_edges == frozen, $sformatf("%s: no recalibration after done", what));
    if (bench.recal) bench.lower_recal(what);
    $display("  %s: code %0d", what, bench.code);
  endtask

  // Drop core_ok some cycles into a recalibration and check that the outputs stay held
  task automatic core_dip_in_recal(input int first, input int second, input int after, input string where);
    string what;
    int hold_drops, rejoin_at, last_at, waited;
    bit hold_prior, strobe_prior, strobe_earlier, held, moved;
    real gm_held;
    what = $sformatf("%s core_ok low %0d cycles into a recal from %0d to %0d", where, after, first, second);
    into_recal(first, second, after, what);
    gm_held = bench.model.gm_out;
    #3 bench.core_down();

    // Take the hold as it stands when the synchronised drop reaches the sequence
    bench.cycles(2);
    held = bench.bias_hold;
    bench.cycles(1);
    bench.check(bench.code == 6'd32 && !bench.strobe_en && !bench.done && bench.sc_en,
                $sformatf("%s: search restarted", what));
    bench.check(bench.bias_hold == held, $sformatf("%s: bias_hold %b after the drop, expected %b",
                                                   what, bench.bias_hold, held));
    bench.cycles(20);
    bench.check(bench.code == 6'd32 && bench.bias_hold == held, $sformatf("%s: held while core_ok low", what));

    bench.decisions = 0;
    bench.raise_core(what);
    hold_drops = 0;
    rejoin_at = -1;
    last_at = -1;
    hold_prior = bench.bias_hold;
    strobe_prior = 1'b0;
    strobe_earlier = 1'b0;
    moved = 1'b0;
    waited = 0;
    while (!bench.done && waited < bench.DoneTimeout) begin
      if (held && bench.decisions < bench.Bits && bench.model.gm_out != gm_held) moved = 1'b1;
      @(negedge bench.clk);
      waited++;
      if (strobe_earlier) last_at = bench.gclk_edges;
      if (!bench.bias_hold && hold_prior) begin
        hold_drops++;
        rejoin_at = bench.gclk_edges;
      end
      hold_prior = bench.bias_hold;
      strobe_earlier = strobe_prior;
      strobe_prior = bench.strobe_en;
    end
    bench.wait_done(what);
    if (held) bench.check(hold_drops == 1 && rejoin_at - last_at == bench.RejoinAfter,
                          $sformatf("%s: bias_hold fell %0d times, %0d edges after the last decision",
                                    what, hold_drops, rejoin_at - last_at));
    if (bench.use_model) bench.check(!moved, $sformatf("%s: outputs moved before the search ended", what));
    bench.check_final(second, what);
    bench.lower_recal(what);
    $display("  %s: hold %b through the restart, code %0d", what, held, bench.code);
  endtask

  // Run the stand-in's cases
  task automatic stand_in_cases;
    string where;
    int targets [9] = '{0, 1, 31, 32, 62, 63, 45, 17, 50};
    where = "stand-in";

    $display("progress: normal search");
    foreach (targets[i]) begin
      calibrate_at(targets[i] + 0.5, targets[i], $sformatf("%s target %0d", where, targets[i]));
      $display("  target %2d: code %2d", targets[i], bench.code);
    end

    $display("progress: core_ok falling");
    core_dip(20, 5, 10, 20, where);
    core_dip(20, 5, 65, 20, where);
    core_dip(20, 5, 80, 20, where);
    core_dip(20, 5, 81, 20, where);
    core_dip(44, 5, 100, 20, where);
    core_dip(44, 5, 130, 20, where);
    core_dip(3, 5, 158, 20, where);
    core_dip(3, 5, 166, 20, where);
    core_dip(44, 5, 200, 20, where);

    $display("progress: early reset");
    early_release(27, 200, where);
    reset_pulse(58, 100, where);

    $display("progress: second reset after done");
    reset_after_done(9, 40, where);

    $display("progress: recalibration");
    recal_retarget(20, 44.5, 44, where);
    recal_retarget(45, 45.5, 45, where);
    recal_retarget(0, 63.5, 63, where);
    recal_retarget(63, 0.5, 0, where);
    recal_retarget(1, 62.5, 62, where);
    recal_retarget(62, 1.5, 1, where);
    recal_retarget(31, 32.5, 32, where);
    recal_retarget(32, 31.5, 31, where);

    $display("progress: recal during a search");
    recal_in_search(25, 1, 5, where);
    recal_in_search(25, 40, 5, where);
    recal_in_search(38, 100, 3, where);
    recal_in_search(38, 180, 10, where);
    recal_in_search(50, 60, 0, where);
    recal_in_search(50, 215, 0, where);
    recal_near_done(12, -4, where);
    recal_near_done(12, 1, where);

    $display("progress: recal held high");
    recal_held(10, 53, where);
    recal_held(63, 2, where);

    $display("progress: rst_n during a recalibration");
    reset_in_recal(30, 40, 0, 1'b1, where);
    reset_in_recal(30, 40, 20, 1'b0, where);
    reset_in_recal(30, 40, 100, 1'b1, where);
    reset_in_recal(30, 40, 150, 1'b0, where);
    reset_in_recal(30, 40, 180, 1'b1, where);

    $display("progress: core_ok falling during a recalibration");
    core_dip_in_recal(30, 41, 0, where);
    core_dip_in_recal(30, 41, 1, where);
    core_dip_in_recal(30, 41, 20, where);
    core_dip_in_recal(30, 41, 60, where);
    core_dip_in_recal(0, 63, 120, where);
    core_dip_in_recal(63, 0, 145, where);
    core_dip_in_recal(30, 41, 147, where);
    core_dip_in_recal(30, 41, 149, where);
    core_dip_in_recal(30, 41, 180, where);
  endtask

  // Run the model's cases, most of them at three corners
  task automatic model_cases;
    string where;

    $display("progress: table read, Cref %0.4f pF, clock period %0.1f ns",
             1e12 * bench.nominal_cref, 1e9 * bench.model.period);

    $display("progress: every target at the supply and temperature ends");
    sweep(1.2, 25.0);
    sweep(1.08, 25.0);
    sweep(1.32, 25.0);
    sweep(1.2, -40.0);
    sweep(1.2, 85.0);
    sweep(1.08, -40.0);
    sweep(1.08, 85.0);
    sweep(1.32, -40.0);
    sweep(1.32, 85.0);

    $display("progress: comparator offsets of %0.1f mV and %0.1f LSB", 1e3 * OffsetVolts, OffsetLsb);
    offsets(1.2, 25.0);
    offsets(1.08, 25.0);
    offsets(1.32, 25.0);
    offsets(1.2, -40.0);
    offsets(1.2, 85.0);

    $display("progress: supply below vdd_core_ok in the settle wait and the search");
    foreach (corners[i]) begin
      bench.set_conditions(corners[i][0], corners[i][1]);
      where = place_name(corners[i][0], corners[i][1]);
      core_dip(20 + 10 * i, 0, 10, 20, where);
      core_dip(20 + 10 * i, 0, 30, 20, where);
      core_dip(20 + 10 * i, 0, 55, 20, where);
      core_dip(20 + 10 * i, 0, 60, 20, where);
      core_dip(20 + 10 * i, 0, 78, 1, where);
      core_dip(20 + 10 * i, 0, 90, 20, where);
      core_dip(20 + 10 * i, 0, 110, 20, where);
      core_dip(20 + 10 * i, 0, 130, 1, where);
      core_dip(20 + 10 * i, 0, 150, 20, where);
      core_dip(20 + 10 * i, 0, 160, 20, where);
    end

    $display("progress: reset released before core_ok");
    foreach (corners[i]) begin
      bench.set_conditions(corners[i][0], corners[i][1]);
      where = place_name(corners[i][0], corners[i][1]);
      early_release(27 + i, 200, where);
      early_release(40 - i, 2, where);
      for (int wait_cycles = 3; wait_cycles <= 8; wait_cycles++)
        release_near_core_ok(11 + wait_cycles + i, wait_cycles, where);
    end

    $display("progress: reset mid-search and after done");
    foreach (corners[i]) begin
      bench.set_conditions(corners[i][0], corners[i][1]);
      where = place_name(corners[i][0], corners[i][1]);
      reset_pulse(58 - i, 30, where);
      reset_pulse(58 - i, 100, where);
      reset_pulse(58 - i, 158, where);
      reset_retarget(12, 51 + i, 90, where);
      reset_retarget(51, 12 + i, 140, where);
      reset_after_done(9 + i, 40 - i, where);
    end

    $display("progress: recalibration, also at the trim's ends");
    foreach (corners[i]) begin
      bench.set_conditions(corners[i][0], corners[i][1]);
      where = place_name(corners[i][0], corners[i][1]);
      recal_retarget(20 + i, 44.5, 44, where);
      recal_retarget(45, 45.5, 45, where);
      recal_retarget(30, -4.0, 0, where);
      recal_retarget(0, 67.0, 63, where);
      recal_retarget(63, 0.5, 0, where);
      recal_retarget(1, 62.5, 62, where);
    end

    $display("progress: clock steps before a recalibration");
    foreach (corners[i]) begin
      bench.set_conditions(corners[i][0], corners[i][1]);
      where = place_name(corners[i][0], corners[i][1]);
      clock_step(30, 1e3 / 52.5, where);
      clock_step(30, 1e3 / 47.5, where);
      clock_step(12, 1e3 / 52.5, where);
      clock_step(52, 1e3 / 47.5, where);
    end

    $display("progress: recal during a search and held high");
    foreach (corners[i]) begin
      bench.set_conditions(corners[i][0], corners[i][1]);
      where = place_name(corners[i][0], corners[i][1]);
      recal_in_search(25 + i, 2, 5, where);
      recal_in_search(25 + i, 60, 0, where);
      recal_in_search(38 - i, 150, 4, where);
      recal_in_search(38 - i, 215, 0, where);
      recal_held(10 + i, 53 - i, where);
    end

    $display("progress: reset and supply dips during a recalibration");
    foreach (corners[i]) begin
      bench.set_conditions(corners[i][0], corners[i][1]);
      where = place_name(corners[i][0], corners[i][1]);
      reset_in_recal(30, 40 + i, 11, 1'b1, where);
      reset_in_recal(30, 40 + i, 91, 1'b1, where);
      reset_in_recal(30, 40 + i, 151, 1'b1, where);
      core_dip_in_recal(30, 41 - i, 2, where);
      core_dip_in_recal(30, 41 - i, 61, where);
      core_dip_in_recal(5, 60 + i, 121, where);
      core_dip_in_recal(60, 5 + i, 144, where);
      core_dip_in_recal(30, 41 - i, 171, where);
    end
  endtask

  // Start a nanosecond in, once the harness has read +comparator
  initial begin
    #1 $display("sakgm SAR testbench, comparator %s", bench.comparator);

    $display("progress: reset from power-up");
    power_up();

    if (bench.use_model) model_cases();
    else                 stand_in_cases();

    $display("progress: %0d calibrations ended on a wrong code", bench.wrong_codes);
    $display("failures = %0d", bench.failed);
    $display("checks = %0d", bench.passed + bench.failed);
    $display("unknown_outputs = %0d", bench.unknown_outputs);
    $finish(0);
  end

endmodule

// Every state flop of the RTL
//
// This list must follow the RTL's registers. A flop missing here is not
// tested for its reset, because Icarus takes an X on rst_n or clk as an edge
// or as the else branch, which can write the flop before the reset does.
`define SAKGM_SAR_STATE(action, value) \
  action bench.sar.recal_synchroniser.stages value \
  action bench.sar.search.reset_sync value \
  action bench.sar.search.core_ok_sync value \
  action bench.sar.search.recal_seen value \
  action bench.sar.search.code_stored value \
  action bench.sar.search.settle_cycles value \
  action bench.sar.search.bit_cycles value \
  action bench.sar.search.bit_index value \
  action bench.sar.search.end_cycles value \
  action bench.sar.search.searching value \
  action bench.sar.search.ending value \
  action bench.sar.search.holding value \
  action bench.sar.search.recalibrating value \
  action bench.sar.search.strobe_en value \
  action bench.sar.search.running value \
  action bench.sar.search.done value

module sakgm_sar_reset_tb;

  localparam int Window = 8;
  localparam int DuringReset = 0;
  localparam int InSynchroniser = 1;
  localparam int InSettleWait = 2;
  localparam int MidSearch = 3;
  localparam int AfterDone = 4;

  sakgm_sar_bench bench ();

  int episodes = 0;
  string input_names [6] = '{"clk", "rst_n", "recal", "cmp", "core_ok", "every input"};
  bit [4:0] input_masks [6] = '{5'b10000, 5'b01000, 5'b00100, 5'b00010, 5'b00001, 5'b11111};
  string phases [5] = '{"during reset", "in the reset synchroniser", "in the settle wait", "mid-search", "after done"};

  // Hold every state flop at X
  task force_state;
    `SAKGM_SAR_STATE(force, = 'x;)
  endtask

  // Let the flops go, each keeping its X until it is next written
  task release_state;
    `SAKGM_SAR_STATE(release, ;)
  endtask

  task automatic drive_unknown(input bit [4:0] mask);
    {bench.clk_unknown, bench.rst_n_unknown, bench.recal_unknown, bench.cmp_unknown, bench.core_ok_unknown} = mask;
  endtask

  // Hold the chosen inputs at X for a window of cycles
  task automatic unknown_window(input bit [4:0] mask, input int count);
    bench.monitoring = 1'b0;
    #3 drive_unknown(mask);
    bench.cycles(count);
    #3 drive_unknown(5'b00000);
  endtask

  // Stop in a strobe cycle, so that the window covers a decision
  task automatic wait_strobe;
    int waited;
    waited = 0;
    while (bench.strobe_en !== 1'b1 && waited < 30) begin
      bench.cycles(1);
      waited++;
    end
    bench.check(bench.strobe_en === 1'b1, "strobe found for the window");
  endtask

  // Calibrate from the present state and sample the outputs along the way
  task automatic calibrate_checked(input int goal, input bit reset, input string what);
    if (reset) begin
      bench.restart();
    end
    bench.cycles(1);
    bench.count_unknown($sformatf("a cycle after release (%s)", what));
    bench.monitoring = 1'b1;
    bench.cycles(4);
    bench.count_unknown($sformatf("5 cycles after release (%s)", what));
    bench.check(bench.sc_en && bench.cmp_en && bench.ref_en, $sformatf("%s: enables high after reset", what));
    bench.cycles(95);
    bench.count_unknown($sformatf("mid-search (%s)", what));
    bench.wait_done(what);
    bench.count_unknown($sformatf("at done (%s)", what));
    bench.check_final(goal, what);
    bench.count_unknown($sformatf("30 cycles after done (%s)", what));
  endtask

  // Power up with every state flop and every input at X, then reset
  //
  // The flops are let go in the step that drives rst_n low, so that no clock
  // edge can write them before the reset does.
  task automatic power_up;
    int unknown_before;
    force_state();
    drive_unknown(5'b11111);
    bench.start();
    bench.cycles(5);
    unknown_before = bench.unknown_bits();

    #3 release_state();
    bench.rst_n = 1'b0;
    drive_unknown(5'b00000);
    bench.decisions = 0;
    #1 bench.count_unknown("at once after rst_n fell");
    bench.check_reset_values("at once after rst_n fell");
    bench.cycles(3);
    bench.count_unknown("with rst_n held low");
    bench.check_reset_values("with rst_n held low");

    bench.raise_core("power-up");
    bench.aim(33.5, 33, "power-up");
    bench.release_reset();
    calibrate_checked(33, 1'b0, "every flop and input X at power-up");
    episodes++;
    $display("progress: every flop and input X at power-up: %0d output bits unknown before the reset, code %0d after it",
             unknown_before, bench.code);
  endtask

  // Drive inputs to X in one phase of a calibration, then reset and calibrate
  task automatic episode(input int which, input int phase, input int goal);
    string what;
    int unknown_before;
    what = $sformatf("%s X %s", input_names[which], phases[phase]);
    bench.aim(goal + 0.5, goal, what);

    case (phase)
      MidSearch: begin
        bench.restart();
        bench.cycles(90);
        wait_strobe();
        unknown_window(input_masks[which], Window);
      end
      AfterDone: begin
        bench.calibrate(goal, $sformatf("%s, first calibration", what));
        bench.cycles(10);
        unknown_window(input_masks[which], Window);
      end
      DuringReset: begin
        bench.assert_reset();
        unknown_window(input_masks[which], Window);
        bench.cycles(2);
        bench.check_reset_values($sformatf("in reset after the window (%s)", what));
      end
      InSynchroniser: begin
        bench.restart();
        #2 drive_unknown(input_masks[which]);
        bench.monitoring = 1'b0;
        bench.cycles(3);
        #3 drive_unknown(5'b00000);
      end
      InSettleWait: begin
        bench.restart();
        bench.cycles(20);
        unknown_window(input_masks[which], Window);
      end
      default: $fatal(1, "sakgm_sar_reset_tb: no phase %0d", phase);
    endcase
    unknown_before = bench.unknown_bits();

    if (phase == DuringReset) begin
      bench.release_reset();
      calibrate_checked(goal, 1'b0, what);
    end else begin
      calibrate_checked(goal, 1'b1, what);
    end
    episodes++;
    $display("  %s: %0d output bits unknown before the reset, code %0d after it", what, unknown_before, bench.code);
  endtask

  initial begin
    $display("sakgm SAR reset test");
    power_up();

    foreach (phases[p]) begin
      $display("progress: inputs X %s", phases[p]);
      foreach (input_names[i]) episode(i, p, 5 + 10 * i + p);
    end

    // Show that X on cmp away from a decision needs no reset
    $display("progress: cmp X in the settle wait, no reset after it");
    bench.aim(44.5, 44, "cmp X in the settle wait");
    bench.restart();
    bench.cycles(10);
    unknown_window(5'b00010, 30);
    bench.count_unknown("after cmp X in the settle wait");
    bench.monitoring = 1'b1;
    bench.wait_done("cmp X in the settle wait");
    bench.count_unknown("at done after cmp X in the settle wait");
    bench.check_final(44, "cmp X in the settle wait");
    episodes++;
    $display("  cmp X in the settle wait: code %0d", bench.code);

    $display("progress: %0d episodes", episodes);
    $display("failures = %0d", bench.failed);
    $display("checks = %0d", bench.passed + bench.failed);
    $display("unknown_outputs = %0d", bench.unknown_outputs);
    $finish(0);
  end

endmodule
