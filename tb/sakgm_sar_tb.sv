// sakgm SAR testbench

`timescale 1ns / 1ps

module sakgm_sar_tb;

  localparam real Period = 20.0;
  localparam int OffToRejoin = 8;
  localparam int OffToDone = 60;
  localparam int CoreToDone = 162 + OffToDone;
  localparam int ReleaseToDone = 164 + OffToDone;
  localparam int DoneTimeout = 400;
  localparam int Bits = 6;

  logic       clk = 1'b0;
  logic       rst_n;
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
    .rst_n     (rst_n),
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
      if (done) fail("gated clock still running after done");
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

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
