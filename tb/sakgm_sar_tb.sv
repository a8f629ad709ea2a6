// sakgm SAR testbench

`timescale 1ns / 1ps

module sakgm_sar_tb;

  localparam real Period = 20.0;
  localparam int OffToRejoin = 1;
  localparam int OffToDone = 74;
  localparam int CoreToDone = 162 + OffToDone;
  localparam int ReleaseToDone = 164 + OffToDone;
  localparam int DoneTimeout = 400;
  localparam int Bits = 6;
  localparam int RecalWait = 48;
  localparam int SyncToStart = 2;
  localparam int StartToDone = 1 + RecalWait + 108 + OffToDone;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       recal = 1'b0;
  logic       core_ok = 1'b0;
  logic       cmp = 1'b0;
  logic       gate_open;
  logic       gclk;
  logic [5:0] code;
  logic       strobe_en, sc_en, cmp_en, ref_en, done, clk_en, bias_hold;
  logic [12:0] outputs;

  int target = 0;
  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  int gclk_edges = 0;
  int clk_edges = 0;
  int recal_edge = -100;
  realtime clk_rise = 0.0;
  realtime reset_fall = -1.0;
  int decisions = 0;
  int last_decision = 0;
  bit monitoring = 1'b0;
  bit strobe_before = 1'b0;
  int code_edge = 0;
  int off_edge = 0;
  int rejoin_edge = 0;
  int done_edge = 0;
  logic [5:0] code_before = 6'd32;
  logic sc_en_before = 1'b0;
  logic hold_before = 1'b0;
  logic done_before = 1'b0;

  sakgm_sar dut (
    .clk       (gclk),
    .clk_free  (clk),
    .rst_n     (rst_n),
    .recal     (recal),
    .cmp       (cmp),
    .core_ok   (core_ok),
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

  // Run the 50 MHz reference
  always #(Period / 2) clk = ~clk;

  // Model the kit clock gate, a latch open while clk is low
  always @(clk or clk_en) if (!clk) gate_open = clk_en;
  assign gclk = clk & gate_open;

  // Model the comparator latch, which fires in the low phase of a strobe cycle
  always @(negedge gclk) if (strobe_en) cmp <= #2 code > target;

  // Note the free clock's edges, the last recal change and the last reset
  always @(posedge clk) begin
    clk_edges <= clk_edges + 1;
    clk_rise = $realtime;
  end

  always @(recal) recal_edge = clk_edges;
  always @(negedge rst_n) reset_fall = $realtime;

  // Check that clk_en moves only at a clock edge or at a reset
  always @(clk_en) begin
    if (monitoring && $realtime != clk_rise && $realtime != reset_fall)
      fail($sformatf("clk_en changed %0.3f ns after a clock edge", $realtime - clk_rise));
  end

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

  // Check invariants on every gated clock edge
  always @(posedge gclk) begin
    if (monitoring) begin
      if (done && clk_edges - recal_edge != SyncToStart) fail("gated clock still running after done");
      if (sc_en !== cmp_en || sc_en !== ref_en) fail("sc_en, cmp_en and ref_en differ");
      if (strobe_en && !sc_en) fail("strobe outside calibration");
      if (strobe_en && !bias_hold) fail("strobe with the output bias connected");
      if (bias_hold && !sc_en && decisions != Bits) fail("output bias held outside calibration");
      if (!bias_hold && !sc_en && decisions == Bits && done_edge < off_edge) begin
        if (gclk_edges - off_edge < OffToRejoin) fail("output bias rejoined before the core settled");
      end
      if ($isunknown(outputs)) fail("unknown output");
    end
  end

  // Record the edges at which the end of the search steps
  always @(negedge clk) begin
    if (code !== code_before) code_edge = gclk_edges;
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

  task automatic count_unknown(input string when);
    int found;
    found = 0;
    for (int i = 0; i < 13; i++) if ($isunknown(outputs[i])) found++;
    unknown_outputs += found;
    check(found == 0, $sformatf("%0d unknown outputs %s", found, when));
  endtask

  task automatic check_reset_values(input string when);
    check(code == 6'd32, $sformatf("code %0d, not 32, %s", code, when));
    check(!done && !strobe_en && !bias_hold, $sformatf("done, strobe_en or bias_hold high %s", when));
    check(!sc_en && !cmp_en && !ref_en, $sformatf("enables high %s", when));
    check(clk_en === 1'b1, $sformatf("clk_en low %s", when));
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic assert_reset;
    decisions = 0;
    @(negedge clk);
    #3 rst_n = 1'b0;
    #1;
    check_reset_values("at once after rst_n fell");
    cycles(3);
    check_reset_values("with rst_n held low");
  endtask

  task automatic release_reset;
    #4 rst_n = 1'b1;
  endtask

  task automatic wait_done(input int start, input int expected, input string what);
    int waited;
    waited = 0;
    while (!done && waited < DoneTimeout) begin
      @(negedge clk);
      waited++;
    end
    check(done === 1'b1, $sformatf("%s: done rose", what));
    check(gclk_edges - start == expected,
          $sformatf("%s: done after %0d cycles, expected %0d", what, gclk_edges - start, expected));
  endtask

  task automatic check_final(input int expected, input string what);
    int frozen_edges;
    logic [5:0] frozen_code;
    check(code == expected, $sformatf("%s: code %0d, expected %0d", what, code, expected));
    check(!sc_en && !cmp_en && !ref_en, $sformatf("%s: enables still high after done", what));
    check(!clk_en && !strobe_en && !bias_hold, $sformatf("%s: clk_en, strobe_en or bias_hold high after done", what));
    check(code_edge <= off_edge, $sformatf("%s: code changed after the branches turned off", what));
    check(rejoin_edge - off_edge == OffToRejoin,
          $sformatf("%s: bias_hold fell %0d cycles after the branches, expected %0d", what, rejoin_edge - off_edge, OffToRejoin));
    check(done_edge - off_edge == OffToDone,
          $sformatf("%s: done rose %0d cycles after the branches, expected %0d", what, done_edge - off_edge, OffToDone));
    frozen_edges = gclk_edges;
    frozen_code = code;
    cycles(30);
    check(gclk_edges == frozen_edges, $sformatf("%s: gated clock ran on after done", what));
    check(code == frozen_code && done, $sformatf("%s: code or done moved after done", what));
  endtask

  // Run one search from a reset with the core already up
  task automatic search(input int goal);
    string what;
    int start;
    what = $sformatf("target %0d", goal);
    target = goal;
    core_ok = 1'b1;
    assert_reset();
    release_reset();
    start = gclk_edges;
    decisions = 0;
    cycles(4);
    check(sc_en && cmp_en && ref_en, $sformatf("%s: enables high after reset", what));
    wait_done(start, ReleaseToDone, what);
    check(decisions == Bits, $sformatf("%s: %0d decisions, expected %0d", what, decisions, Bits));
    check_final(goal, what);
    $display("  target %2d: code %2d after %0d cycles", goal, code, gclk_edges - start);
  endtask

  // Drop core_ok some cycles after it rose, then bring it back
  task automatic drop_core(input int goal, input int after);
    string what;
    int start;
    what = $sformatf("core_ok low %0d cycles after it rose", after);
    target = goal;
    core_ok = 1'b0;
    assert_reset();
    release_reset();
    cycles(5);
    core_ok = 1'b1;
    start = gclk_edges;
    cycles(after);
    core_ok = 1'b0;
    cycles(3);
    check(code == 6'd32 && !strobe_en && !done && !bias_hold, $sformatf("%s: search restarted", what));
    check(sc_en, $sformatf("%s: calibration stays enabled", what));
    cycles(20);
    check(code == 6'd32 && !strobe_en, $sformatf("%s: search held while core_ok low", what));
    core_ok = 1'b1;
    start = gclk_edges;
    decisions = 0;
    wait_done(start, CoreToDone, what);
    check(decisions == Bits, $sformatf("%s: %0d decisions after restart", what, decisions));
    check_final(goal, what);
    $display("  core_ok dropped %3d cycles in: code %2d", after, code);
  endtask


  // Change recal in the low phase, away from both clock edges
  task automatic set_recal(input logic level);
    @(negedge clk);
    #3 recal = level;
  endtask

  // Follow a recalibration edge by edge until done rises again
  //
  // Each edge is taken as the gated edge count just before the falling edge
  // that follows it.
  task automatic follow_recal(input int old_code, input string what,
                              output int start_edge, output int done_at);
    int free_start, enable_edge, off_at, rejoin_at, hold_drops, waited;
    int decision_edges [Bits];
    int decision_count;
    bit strobe_prior, hold_prior, enables_prior, started;
    free_start = clk_edges;
    start_edge = -1;
    enable_edge = -1;
    off_at = -1;
    rejoin_at = -1;
    hold_drops = 0;
    started = 1'b0;
    strobe_prior = 1'b0;
    hold_prior = 1'b0;
    enables_prior = 1'b0;
    waited = 0;
    done_at = -1;
    decision_count = 0;
    while (done_at < 0 && waited < DoneTimeout + RecalWait + 10) begin
      @(negedge clk);
      waited++;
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
        if (strobe_prior) begin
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
      check(rejoin_at - decision_edges[Bits - 1] == OffToRejoin,
            $sformatf("%s: bias_hold fell %0d edges after the last decision", what, rejoin_at - decision_edges[Bits - 1]));
      check(done_at - decision_edges[Bits - 1] == OffToDone,
            $sformatf("%s: done %0d edges after the last decision", what, done_at - decision_edges[Bits - 1]));
    end
    check(hold_drops == 1, $sformatf("%s: bias_hold fell %0d times, expected once", what, hold_drops));
    check(done_at - start_edge == StartToDone,
          $sformatf("%s: done %0d edges after the start, expected %0d", what, done_at - start_edge, StartToDone));
    off_edge = off_at;
    rejoin_edge = rejoin_at;
    done_edge = done_at;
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

  // Recalibrate from one target to another
  task automatic recalibrate(input int first, input int second);
    string what;
    int start_edge, done_at, free_start;
    what = $sformatf("recal from %0d to %0d", first, second);
    search(first);
    cycles(20);
    target = second;
    free_start = clk_edges;
    set_recal(1'b1);
    follow_recal(first, what, start_edge, done_at);
    check_final(second, what);
    $display("  %s: code %2d, done %0d clock edges after recal", what, code, clk_edges - free_start);
    lower_recal(what);
  endtask

  // Raise recal some cycles after release and hold it high through and past the search
  task automatic recal_in_search(input int goal, input int after, input int high_cycles);
    string what;
    int start, frozen;
    what = $sformatf("recal %0d cycles after release, high for %0d", after, high_cycles);
    target = goal;
    core_ok = 1'b1;
    assert_reset();
    release_reset();
    start = gclk_edges;
    decisions = 0;
    cycles(after);
    set_recal(1'b1);
    if (high_cycles > 0) begin
      cycles(high_cycles);
      set_recal(1'b0);
    end
    wait_done(start, ReleaseToDone, what);
    check_final(goal, what);
    frozen = gclk_edges;
    cycles(100);
    check(gclk_edges == frozen && done, $sformatf("%s: no recalibration after done", what));
    if (recal) lower_recal(what);
    $display("  %s: code %2d", what, code);
  endtask

  // Hold recal high through one recalibration and well past it
  task automatic recal_held(input int first, input int second);
    string what;
    int start_edge, done_at, frozen;
    what = $sformatf("recal held high, %0d to %0d", first, second);
    search(first);
    target = second;
    set_recal(1'b1);
    follow_recal(first, what, start_edge, done_at);
    check_final(second, what);
    frozen = gclk_edges;
    cycles(400);
    check(gclk_edges == frozen && done && code == second,
          $sformatf("%s: a second recalibration started", what));
    lower_recal(what);
    target = first;
    set_recal(1'b1);
    follow_recal(second, $sformatf("%s, raised again", what), start_edge, done_at);
    check_final(first, $sformatf("%s, raised again", what));
    lower_recal(what);
    $display("  %s: one recalibration while high, code %2d after the next", what, code);
  endtask

  // Wait for a recalibration to start and step some cycles into it
  task automatic into_recal(input int first, input int second, input int after);
    search(first);
    target = second;
    set_recal(1'b1);
    while (done) @(negedge clk);
    if (after > 0) begin
      @(negedge clk);
      decisions = 0;
      cycles(after - 1);
    end
  endtask

  // Pulse rst_n some cycles into a recalibration
  task automatic reset_in_recal(input int first, input int second, input int after, input logic recal_after);
    string what;
    int start, frozen;
    what = $sformatf("rst_n low %0d cycles into a recal, recal %b after it", after, recal_after);
    into_recal(first, second, after);
    @(negedge clk);
    #3 rst_n = 1'b0;
    decisions = 0;
    #1 check_reset_values($sformatf("%s: at once", what));
    recal = recal_after;
    cycles(3);
    check_reset_values($sformatf("%s: in reset", what));
    release_reset();
    start = gclk_edges;
    decisions = 0;
    wait_done(start, ReleaseToDone, what);
    check_final(second, what);
    frozen = gclk_edges;
    cycles(50);
    check(gclk_edges == frozen, $sformatf("%s: no recalibration after done", what));
    if (recal) lower_recal(what);
    $display("  %s: code %2d", what, code);
  endtask

  // Drop core_ok some cycles into a recalibration and check that the outputs stay held
  task automatic core_drop_in_recal(input int first, input int second, input int after);
    string what;
    int start, hold_drops, rejoin_at, last_at, waited;
    bit hold_prior, strobe_prior, held;
    what = $sformatf("core_ok low %0d cycles into a recal", after);
    into_recal(first, second, after);
    core_ok = 1'b0;

    // Take the hold as it stands when the synchronised drop reaches the sequence
    cycles(2);
    held = bias_hold;
    cycles(1);
    check(code == 6'd32 && !strobe_en && !done && sc_en, $sformatf("%s: search restarted", what));
    check(bias_hold == held, $sformatf("%s: bias_hold %b after the drop, expected %b", what, bias_hold, held));
    cycles(20);
    check(code == 6'd32 && bias_hold == held, $sformatf("%s: held while core_ok low", what));
    core_ok = 1'b1;
    start = gclk_edges;
    decisions = 0;
    hold_drops = 0;
    rejoin_at = -1;
    last_at = -1;
    hold_prior = bias_hold;
    strobe_prior = 1'b0;
    waited = 0;
    while (!done && waited < DoneTimeout) begin
      @(negedge clk);
      waited++;
      if (strobe_prior) last_at = gclk_edges;
      if (!bias_hold && hold_prior) begin
        hold_drops++;
        rejoin_at = gclk_edges;
      end
      hold_prior = bias_hold;
      strobe_prior = strobe_en;
    end
    check(done && gclk_edges - start == CoreToDone,
          $sformatf("%s: done %0d edges after core_ok, expected %0d", what, gclk_edges - start, CoreToDone));
    check(decisions == Bits, $sformatf("%s: %0d decisions after restart", what, decisions));
    if (held) check(hold_drops == 1 && rejoin_at - last_at == OffToRejoin,
                    $sformatf("%s: bias_hold fell %0d times, %0d edges after the last decision",
                              what, hold_drops, rejoin_at - last_at));
    off_edge = last_at;
    rejoin_edge = held ? rejoin_at : rejoin_edge;
    done_edge = gclk_edges;
    check_final(second, what);
    lower_recal(what);
    $display("  %s: hold %b through the restart, code %2d", what, held, code);
  endtask

  // Raise recal a few cycles before or after done
  task automatic recal_near_done(input int goal, input int offset);
    string what;
    int start, frozen, start_edge, done_at;
    what = $sformatf("recal %0d cycles from done", offset);
    target = goal;
    core_ok = 1'b1;
    assert_reset();
    release_reset();
    start = gclk_edges;
    decisions = 0;
    cycles(ReleaseToDone + offset - 1);
    set_recal(1'b1);
    if (offset < 0) begin
      wait_done(start, ReleaseToDone, what);
      frozen = gclk_edges;
      cycles(50);
      check(gclk_edges == frozen && done, $sformatf("%s: recal before done ignored", what));
    end else begin
      follow_recal(goal, what, start_edge, done_at);
      check_final(goal, what);
    end
    lower_recal(what);
    $display("  %s: code %2d", what, code);
  endtask

  initial begin
    $display("sakgm_sar testbench");

    $display("reset from power-up");
    #1 rst_n = 1'b0;
    #1 count_unknown("before the first clock edge");
    check_reset_values("before the first clock edge");
    cycles(4);
    count_unknown("with the clock running in reset");
    check_reset_values("with the clock running in reset");
    release_reset();
    cycles(4);
    count_unknown("after reset release");
    check(sc_en && cmp_en && ref_en && clk_en, "enables high after reset release");
    monitoring = 1'b1;

    $display("normal search");
    search(0);
    search(1);
    search(31);
    search(32);
    search(62);
    search(63);
    search(45);
    search(17);
    search(50);

    $display("core_ok falling");
    drop_core(20, 10);
    drop_core(20, 65);
    drop_core(20, 80);
    drop_core(20, 81);
    drop_core(44, 100);
    drop_core(44, 130);
    drop_core(3, 158);
    drop_core(3, 166);
    drop_core(44, 200);

    $display("early reset");
    begin
      int start;
      target = 27;
      core_ok = 1'b0;
      assert_reset();
      release_reset();
      cycles(200);
      check(code == 6'd32 && !done && decisions == 0, "released before core_ok: search waits");
      check(sc_en, "released before core_ok: calibration enabled");
      core_ok = 1'b1;
      start = gclk_edges;
      decisions = 0;
      wait_done(start, CoreToDone, "released before core_ok");
      check_final(27, "released before core_ok");
      $display("  released before core_ok: code %2d", code);
    end
    begin
      int start;
      target = 58;
      core_ok = 1'b1;
      assert_reset();
      release_reset();
      cycles(100);
      #7 rst_n = 1'b0;
      #2 rst_n = 1'b1;
      start = gclk_edges;
      decisions = 0;
      #0.5 check_reset_values("after a 2 ns pulse on rst_n mid-search");
      wait_done(start, ReleaseToDone, "2 ns pulse on rst_n mid-search");
      check_final(58, "2 ns pulse on rst_n mid-search");
      $display("  2 ns pulse on rst_n mid-search: code %2d", code);
    end

    $display("second reset after done");
    begin
      int frozen;
      search(9);
      cycles(50);
      frozen = gclk_edges;
      #3 rst_n = 1'b0;
      #1;
      check(gclk_edges == frozen, "no gated clock edge before the reset");
      check(!done && clk_en, "rst_n clears done and raises clk_en with the clock stopped");
      check(code == 6'd32 && !sc_en, "rst_n resets code and enables with the clock stopped");
      cycles(3);
      check(gclk_edges > frozen, "gated clock restarts in reset");
      target = 40;
      release_reset();
      frozen = gclk_edges;
      decisions = 0;
      wait_done(frozen, ReleaseToDone, "restart after done");
      check_final(40, "restart after done");
      $display("  restart after done: code %2d", code);
    end


    $display("recalibration");
    recalibrate(20, 44);
    recalibrate(45, 45);
    recalibrate(0, 63);
    recalibrate(63, 0);
    recalibrate(1, 62);
    recalibrate(62, 1);
    recalibrate(31, 32);
    recalibrate(32, 31);

    $display("recal during a search");
    recal_in_search(25, 1, 5);
    recal_in_search(25, 40, 5);
    recal_in_search(38, 100, 3);
    recal_in_search(38, 180, 10);
    recal_in_search(50, 60, 0);
    recal_in_search(50, 215, 0);
    recal_near_done(12, -4);
    recal_near_done(12, 1);

    $display("recal held high");
    recal_held(10, 53);
    recal_held(63, 2);

    $display("rst_n during a recalibration");
    reset_in_recal(30, 40, 0, 1'b1);
    reset_in_recal(30, 40, 20, 1'b0);
    reset_in_recal(30, 40, 100, 1'b1);
    reset_in_recal(30, 40, 150, 1'b0);
    reset_in_recal(30, 40, 180, 1'b1);

    $display("core_ok falling during a recalibration");
    core_drop_in_recal(30, 41, 0);
    core_drop_in_recal(30, 41, 1);
    core_drop_in_recal(30, 41, 20);
    core_drop_in_recal(30, 41, 60);
    core_drop_in_recal(0, 63, 120);
    core_drop_in_recal(63, 0, 145);
    core_drop_in_recal(30, 41, 147);
    core_drop_in_recal(30, 41, 149);
    core_drop_in_recal(30, 41, 180);

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
