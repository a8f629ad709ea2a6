// sakgm SAR reset test on the model

`timescale 1ns / 1ps

module sakgm_sar_reset_tb;

  localparam int Window = 8;
  localparam int ShownLimit = 20;
  localparam int DuringReset = 0;
  localparam int InSynchroniser = 1;
  localparam int InSettleWait = 2;
  localparam int MidSearch = 3;
  localparam int AfterDone = 4;

  sakgm_sar_model_bench #(.PowerUpUnknown(1'b1)) bench ();

  int unknown_outputs = 0;
  int unknown_shown = 0;
  int episodes = 0;
  string input_names [6] = '{"clk", "rst_n", "recal", "cmp", "core_ok", "every input"};
  bit [4:0] input_masks [6] = '{5'b10000, 5'b01000, 5'b00100, 5'b00010, 5'b00001, 5'b11111};
  string phases [5] = '{"during reset", "in the reset synchroniser", "in the settle wait", "mid-search", "after done"};

  function automatic int unknown_bits;
    int found;
    found = 0;
    for (int i = 0; i < 13; i++) if ($isunknown(bench.outputs[i])) found++;
    return found;
  endfunction

  // Count unknown output bits once a reset has been applied and released
  task automatic count_unknown(input string when);
    int found;
    found = unknown_bits();
    unknown_outputs += found;
    if (found > 0 && unknown_shown < ShownLimit) begin
      unknown_shown++;
      $display("  UNKNOWN at %0.1f ns: %0d output bits %s (outputs %b)", $realtime, found, when, bench.outputs);
    end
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
      bench.assert_reset();
      bench.release_reset();
    end
    bench.cycles(1);
    count_unknown($sformatf("a cycle after release (%s)", what));
    bench.monitoring = 1'b1;
    bench.cycles(4);
    count_unknown($sformatf("5 cycles after release (%s)", what));
    bench.check(bench.sc_en && bench.cmp_en && bench.ref_en, $sformatf("%s: enables high after reset", what));
    bench.cycles(95);
    count_unknown($sformatf("mid-search (%s)", what));
    bench.wait_done(what);
    count_unknown($sformatf("at done (%s)", what));
    bench.check_final(goal, what);
    count_unknown($sformatf("30 cycles after done (%s)", what));
  endtask

  // Drive inputs to X in one phase of a calibration, then reset and calibrate
  task automatic episode(input int which, input int phase, input int goal);
    string what;
    int unknown_before;
    what = $sformatf("%s X %s", input_names[which], phases[phase]);
    bench.place_level(goal + 0.5);
    bench.expect_code(goal, 0.0, what);
    unknown_before = 0;

    case (phase)
      MidSearch: begin
        bench.assert_reset();
        bench.release_reset();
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
        bench.assert_reset();
        bench.release_reset();
        #2 drive_unknown(input_masks[which]);
        bench.monitoring = 1'b0;
        bench.cycles(3);
        #3 drive_unknown(5'b00000);
      end
      InSettleWait: begin
        bench.assert_reset();
        bench.release_reset();
        bench.cycles(20);
        unknown_window(input_masks[which], Window);
      end
      default: $fatal(1, "sakgm_sar_reset_tb: no phase %0d", phase);
    endcase
    unknown_before = unknown_bits();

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
    int unknown_before;

    $display("sakgm SAR reset test on the model");

    // Power up with every SAR input at X
    bench.start();
    bench.cycles(5);
    unknown_before = unknown_bits();
    drive_unknown(5'b00000);
    bench.place_level(33.5);
    bench.expect_code(33, 0.0, "power-up");
    calibrate_checked(33, 1'b1, "every input X at power-up");
    episodes++;
    $display("progress: every input X at power-up: %0d output bits unknown before the reset, code %0d after it",
             unknown_before, bench.code);

    foreach (phases[p]) begin
      $display("progress: inputs X %s", phases[p]);
      foreach (input_names[i]) episode(i, p, 5 + 10 * i + p);
    end

    // Show that X on cmp away from a decision needs no reset
    $display("progress: cmp X in the settle wait, no reset after it");
    bench.place_level(44.5);
    bench.expect_code(44, 0.0, "cmp X in the settle wait");
    bench.assert_reset();
    bench.release_reset();
    bench.cycles(10);
    unknown_window(5'b00010, 30);
    count_unknown("after cmp X in the settle wait");
    bench.monitoring = 1'b1;
    bench.wait_done("cmp X in the settle wait");
    count_unknown("at done after cmp X in the settle wait");
    bench.check_final(44, "cmp X in the settle wait");
    episodes++;
    $display("  cmp X in the settle wait: code %0d", bench.code);

    $display("progress: %0d episodes", episodes);
    $display("failures = %0d", bench.failed);
    $display("checks = %0d", bench.passed + bench.failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
