// sakgm SAR and model harness

`timescale 1ns / 1ps

module sakgm_sar_model_bench #(
  parameter bit PowerUpUnknown = 1'b0
);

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
  localparam real MarginLsb = 0.1;
  localparam real GmTolerance = 1e-9;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        recal = 1'b0;
  logic        gate_open;
  logic        gclk;
  logic        model_cmp, core_ok;
  logic        sar_clk, sar_rst_n, sar_recal, sar_cmp, sar_core_ok;
  logic [5:0]  code;
  logic        strobe_en, sc_en, cmp_en, ref_en, done, clk_en, bias_hold;
  logic [12:0] outputs;

  // Inputs that the reset test drives to X
  bit clk_unknown = PowerUpUnknown;
  bit rst_n_unknown = PowerUpUnknown;
  bit recal_unknown = PowerUpUnknown;
  bit cmp_unknown = PowerUpUnknown;
  bit core_ok_unknown = PowerUpUnknown;

  int  passed = 0;
  int  failed = 0;
  int  gclk_edges = 0;
  int  clk_edges = 0;
  int  recal_edge = -100;
  int  start_edge = 0;
  bit  done_prior = 1'b0;
  real period_ns = Period;
  int  decisions = 0;
  int  last_decision = 0;
  int  release_edge = 0;
  int  core_edge = 0;
  int  done_edge = 0;
  bit  monitoring = 1'b0;
  bit  strobe_before = 1'b0;
  real nominal_cref = 0.0;
  real supply = 0.0;

  sakgm_model model (
    .clk       (clk),
    .code      (code),
    .sc_en     (sc_en),
    .ref_en    (ref_en),
    .cmp_en    (cmp_en),
    .strobe_en (strobe_en),
    .bias_hold (bias_hold),
    .cmp       (model_cmp),
    .core_ok   (core_ok)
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

  // Feed the SAR, or X in place of an input
  assign sar_clk     = clk_unknown ? 1'bx : gclk;
  assign sar_rst_n   = rst_n_unknown ? 1'bx : rst_n;
  assign sar_recal   = recal_unknown ? 1'bx : recal;
  assign sar_cmp     = cmp_unknown ? 1'bx : model_cmp;
  assign sar_core_ok = core_ok_unknown ? 1'bx : core_ok;

  // Count gated clock edges and decisions
  always @(posedge gclk) begin
    gclk_edges <= gclk_edges + 1;
    strobe_before <= strobe_en;
    if (monitoring && strobe_en && strobe_before) fail("strobe_en high for more than one cycle");
    if (strobe_en) begin
      if (decisions > 0 && decisions < Bits && monitoring && gclk_edges - last_decision != bit_cycles(decisions))
        fail($sformatf("decision %0d came %0d cycles after the last", decisions + 1, gclk_edges - last_decision));
      decisions <= decisions + 1;
      last_decision <= gclk_edges;
    end
  end

  // Note the free clock's edges and the last recal change
  always @(posedge clk) clk_edges <= clk_edges + 1;
  always @(recal) recal_edge = clk_edges;

  // Note the gated edge count when core_ok rises
  always @(posedge core_ok) core_edge = gclk_edges;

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

  task automatic set_conditions(input real volts, input real celsius);
    supply = volts;
    model.vdd = volts;
    model.temp = celsius;
  endtask

  // Raise the supply so that core_ok rises just after a falling clk edge
  //
  // core_ok then never changes on the rising edge that samples it, whatever
  // startup_ns the table gives, and the edge counts stay exact.
  task automatic supply_on;
    real delay;
    delay = CorePhase - model.startup_ns;
    while (delay < 0.0) delay += period_ns;
    @(negedge clk);
    #(delay) model.vdd = supply;
  endtask

  // Pull the supply below the start-up sense
  task automatic supply_drop;
    model.vdd = model.vdd_core_ok - 0.1;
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

  // Wait for done and check its edge against the later of release and core_ok
  task automatic wait_done(input string what);
    int waited, expected;
    waited = 0;
    while (!done && waited < DoneTimeout) begin
      @(negedge clk);
      waited++;
    end
    done_edge = gclk_edges;
    expected = release_edge + ReleaseToDone;
    if (core_edge + CoreToDone > expected) expected = core_edge + CoreToDone;
    check(done === 1'b1, $sformatf("%s: done rose", what));
    check(done_edge == expected,
          $sformatf("%s: done after %0d cycles from release, expected %0d",
                    what, done_edge - release_edge, expected - release_edge));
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
    frozen_edges = gclk_edges;
    frozen_code = code;
    cycles(30);
    check(gclk_edges == frozen_edges, $sformatf("%s: gated clock ran on after done", what));
    check(code == frozen_code && done, $sformatf("%s: code or done moved after done", what));
    gm_expected = gm_at(expected);
    gm_error = (model.gm - gm_expected) / gm_expected;
    check(model.gm > 0.0 && gm_error < GmTolerance && gm_error > -GmTolerance,
          $sformatf("%s: gm %0.4f uS, expected %0.4f uS at code %0d",
                    what, 1e6 * model.gm, 1e6 * gm_expected, expected));
    gm_error = (model.gm_out - gm_expected) / gm_expected;
    check(gm_error < GmTolerance && gm_error > -GmTolerance,
          $sformatf("%s: outputs at %0.4f uS after done, expected %0.4f uS",
                    what, 1e6 * model.gm_out, 1e6 * gm_expected));
  endtask

  // Run one calibration from a reset with the core already up
  task automatic calibrate(input int expected, input string what);
    assert_reset();
    release_reset();
    cycles(4);
    check(sc_en && cmp_en && ref_en, $sformatf("%s: enables high after reset", what));
    wait_done(what);
    check_final(expected, what);
  endtask

  // Wait until the table is read and the model has a clock period
  task automatic start;
    wait (model.loaded === 1'b1);
    nominal_cref = model.cref;
    supply = model.vdd;
    cycles(3);
    if (model.period <= 0.0) $fatal(1, "sakgm_sar_model_bench: the model has no clock period");
  endtask

  // Change recal in the low phase, away from both clock edges
  task automatic set_recal(input logic level);
    @(negedge clk);
    #3 recal = level;
  endtask

  // Raise recal and follow the recalibration to done, the outputs held until the rejoin
  task automatic recalibrate(input int expected, input string what);
    int free_start, enable_edge, waited;
    real gm_held;
    bit held_ok;
    gm_held = model.gm_out;
    set_recal(1'b1);
    free_start = clk_edges;
    while (done === 1'b1) @(negedge clk);
    start_edge = gclk_edges;
    check(clk_edges - free_start == SyncToStart + 1,
          $sformatf("%s: started %0d clock edges after recal", what, clk_edges - free_start));
    check(bias_hold && !sc_en, $sformatf("%s: hold alone at the first edge", what));
    @(negedge clk);
    enable_edge = gclk_edges;
    check(sc_en && cmp_en && ref_en && code == 6'd32 && bias_hold,
          $sformatf("%s: enables, code %0d and hold one cycle after the start", what, code));
    decisions = 0;
    held_ok = 1'b1;
    waited = 0;
    while (!done && waited < DoneTimeout) begin
      if (bias_hold && model.gm_out != gm_held) held_ok = 1'b0;
      @(negedge clk);
      waited++;
    end
    done_edge = gclk_edges;
    check(held_ok, $sformatf("%s: outputs moved while held", what));
    check(done === 1'b1 && done_edge - start_edge == StartToDone,
          $sformatf("%s: done %0d edges after the start, expected %0d", what, done_edge - start_edge, StartToDone));
    check(decisions == Bits, $sformatf("%s: %0d decisions, expected %0d", what, decisions, Bits));
    check(done_edge - last_decision - 1 == DoneAfter,
          $sformatf("%s: done %0d edges after the last decision", what, done_edge - last_decision - 1));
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
    check(done && !bias_hold && !sc_en && !clk_en && code == held_code,
          $sformatf("%s: state moved as recal fell", what));
  endtask

  // Move the reference clock at a falling edge and let the model measure it
  task automatic set_period(input real nanoseconds);
    @(negedge clk);
    period_ns = nanoseconds;
    cycles(4);
  endtask

endmodule
