// sakgm SAR testbench on the model

`timescale 1ns / 1ps

module sakgm_sar_model_tb;

  localparam real OffsetVolts = 2e-3;
  localparam real OffsetLsb = 0.5;
  localparam real Period = 20.0;
  localparam int Bits = 6;

  sakgm_sar_model_bench bench ();

  int wrong_codes = 0;
  real corners [3][2] = '{'{1.08, -40.0}, '{1.2, 25.0}, '{1.32, 85.0}};

  function automatic string place_name(input real volts, input real celsius);
    return $sformatf("%0.2f V %0.0f C", volts, celsius);
  endfunction

  // Calibrate to a level placed at a fractional code
  task automatic placed(input int goal, input real position, input string what);
    bench.place_level(position);
    bench.expect_code(goal, 0.0, what);
    bench.calibrate(goal, what);
    if (bench.code !== goal) wrong_codes++;
  endtask

  // Sweep every target at one supply and temperature
  task automatic sweep(input real volts, input real celsius);
    string where;
    real cref_low, cref_high;
    int wrong_before;
    where = place_name(volts, celsius);
    wrong_before = wrong_codes;
    cref_low = 1.0;
    cref_high = 0.0;
    bench.set_conditions(volts, celsius);
    for (int goal = 0; goal < 64; goal++) begin
      placed(goal, goal == 63 ? 63.5 : goal + 0.5, $sformatf("%s target %0d", where, goal));
      if (bench.model.cref < cref_low) cref_low = bench.model.cref;
      if (bench.model.cref > cref_high) cref_high = bench.model.cref;
    end

    // Place the level one and four codes beyond each end
    placed(0, -1.0, $sformatf("%s one code below code 0", where));
    placed(0, -4.0, $sformatf("%s four codes below code 0", where));
    placed(63, 64.0, $sformatf("%s one code above code 63", where));
    placed(63, 67.0, $sformatf("%s four codes above code 63", where));

    bench.model.cref = bench.nominal_cref;
    $display("progress: %s: 68 calibrations, %0d wrong codes, Cref %0.4f to %0.4f pF",
             where, wrong_codes - wrong_before, 1e12 * cref_low, 1e12 * cref_high);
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
    if (bench.code !== moved) wrong_codes++;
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

  // Pull the supply below vdd_core_ok some cycles after release, then restore it
  task automatic supply_dip(input int goal, input int after, input int low_cycles, input string where);
    string what;
    what = $sformatf("%s target %0d, supply low %0d cycles from %0d after release", where, goal, low_cycles, after);
    bench.place_level(goal + 0.5);
    bench.expect_code(goal, 0.0, what);
    bench.assert_reset();
    bench.release_reset();
    bench.cycles(after);
    #3 bench.supply_drop();
    #1 bench.check(bench.core_ok === 1'b0, $sformatf("%s: core_ok fell at once", what));
    bench.cycles(low_cycles);
    bench.supply_on();
    bench.cycles(2);
    bench.check(bench.code == 6'd32 && !bench.strobe_en && !bench.done && !bench.bias_hold,
                $sformatf("%s: search restarted", what));
    bench.check(bench.sc_en, $sformatf("%s: calibration stays enabled", what));
    bench.decisions = 0;
    bench.wait_core_ok(what);
    bench.wait_done(what);
    bench.check_final(goal, what);
    if (bench.code !== goal) wrong_codes++;
    $display("  %s: code %0d, done %0d cycles after core_ok", what, bench.code, bench.done_edge - bench.core_edge);
  endtask

  // Release reset with the supply off, then power up at a chosen cycle
  task automatic early_release(input int goal, input int lead, input string where);
    string what;
    what = $sformatf("%s target %0d, released %0d cycles before power-up", where, goal, lead);
    bench.place_level(goal + 0.5);
    bench.expect_code(goal, 0.0, what);
    bench.model.vdd = 0.0;
    bench.assert_reset();
    bench.release_reset();
    bench.cycles(lead);
    bench.check(bench.code == 6'd32 && !bench.done && bench.decisions == 0 && !bench.bias_hold,
                $sformatf("%s: search waits for core_ok", what));
    if (lead >= 4) bench.check(bench.sc_en && bench.clk_en, $sformatf("%s: calibration enabled", what));
    bench.supply_on();
    bench.wait_core_ok(what);
    bench.wait_done(what);
    bench.check_final(goal, what);
    if (bench.code !== goal) wrong_codes++;
    $display("  %s: code %0d, done %0d cycles after core_ok", what, bench.code, bench.done_edge - bench.core_edge);
  endtask

  // Power up in reset and release it a few cycles either side of core_ok
  task automatic release_near_core_ok(input int goal, input int wait_cycles, input string where);
    string what;
    what = $sformatf("%s target %0d, released %0d cycles after the supply", where, goal, wait_cycles);
    bench.place_level(goal + 0.5);
    bench.expect_code(goal, 0.0, what);
    bench.model.vdd = 0.0;
    bench.assert_reset();
    bench.supply_on();
    bench.cycles(wait_cycles);
    bench.release_reset();
    bench.wait_core_ok(what);
    bench.wait_done(what);
    bench.check_final(goal, what);
    if (bench.code !== goal) wrong_codes++;
    $display("  %s: code %0d, done %0d cycles after release, %0d after core_ok", what, bench.code,
             bench.done_edge - bench.release_edge, bench.done_edge - bench.core_edge);
  endtask

  // Pulse rst_n for 2 ns some cycles into a calibration
  task automatic reset_pulse(input int goal, input int after, input string where);
    string what;
    what = $sformatf("%s target %0d, 2 ns pulse on rst_n %0d cycles after release", where, goal, after);
    bench.place_level(goal + 0.5);
    bench.expect_code(goal, 0.0, what);
    bench.assert_reset();
    bench.release_reset();
    bench.cycles(after);
    #7 bench.rst_n = 1'b0;
    #2 bench.rst_n = 1'b1;
    bench.release_edge = bench.gclk_edges;
    bench.decisions = 0;
    #0.5 bench.check_reset_values($sformatf("after the pulse (%s)", what));
    bench.wait_done(what);
    bench.check_final(goal, what);
    if (bench.code !== goal) wrong_codes++;
    $display("  %s: code %0d", what, bench.code);
  endtask

  // Reset mid-search and calibrate to another target
  task automatic reset_retarget(input int first, input int second, input int after, input string where);
    string what;
    what = $sformatf("%s target %0d, reset %0d cycles after release, then target %0d",
                     where, first, after, second);
    bench.place_level(first + 0.5);
    bench.assert_reset();
    bench.release_reset();
    bench.cycles(after);
    bench.place_level(second + 0.5);
    bench.expect_code(second, 0.0, what);
    bench.calibrate(second, what);
    if (bench.code !== second) wrong_codes++;
    $display("  %s: code %0d", what, bench.code);
  endtask

  // Reset after done, with the gated clock stopped
  task automatic reset_after_done(input int first, input int second, input string where);
    string what;
    int frozen;
    what = $sformatf("%s reset after done at code %0d, then target %0d", where, first, second);
    placed(first, first + 0.5, what);
    bench.cycles(50);
    frozen = bench.gclk_edges;
    #3 bench.rst_n = 1'b0;
    #1;
    bench.check(bench.gclk_edges == frozen, $sformatf("%s: no gated clock edge before the reset", what));
    bench.check(!bench.done && bench.clk_en, $sformatf("%s: rst_n clears done and raises clk_en", what));
    bench.check(bench.code == 6'd32 && !bench.sc_en, $sformatf("%s: rst_n resets code and enables", what));
    bench.cycles(3);
    bench.check(bench.gclk_edges > frozen, $sformatf("%s: gated clock restarts in reset", what));
    bench.place_level(second + 0.5);
    bench.expect_code(second, 0.0, what);
    bench.decisions = 0;
    bench.release_reset();
    bench.wait_done(what);
    bench.check_final(second, what);
    if (bench.code !== second) wrong_codes++;
    $display("  %s: code %0d", what, bench.code);
  endtask


  // Calibrate, move the level and recalibrate to it
  task automatic recal_retarget(input int first, input real second_position, input int second, input string where);
    string what;
    what = $sformatf("%s recal from %0d to %0d", where, first, second);
    placed(first, first + 0.5, what);
    bench.place_level(second_position);
    bench.expect_code(second, 0.0, what);
    bench.recalibrate(second, what);
    if (bench.code !== second) wrong_codes++;
    bench.lower_recal(what);
    $display("  %s: code %0d", what, bench.code);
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
    placed(goal, position, what);
    gm_before = bench.model.gm_out;
    bench.set_period(nanoseconds);
    bench.expect_code(best_moved, 0.0, what);
    bench.check(best_moved != goal, $sformatf("%s: the clock step moves no code", what));
    bench.recalibrate(best_moved, what);
    if (bench.code !== best_moved) wrong_codes++;
    bench.lower_recal(what);
    $display("  %s: code %0d, gm moved by %0.2f%% for a clock step of %0.2f%%", what, bench.code,
             100.0 * (bench.model.gm_out / gm_before - 1.0), 100.0 * (Period / nanoseconds - 1.0));
    bench.set_period(Period);
  endtask

  // Raise recal during a power-up search and check that it is ignored
  task automatic recal_in_search(input int goal, input int after, input int high_cycles, input string where);
    string what;
    int frozen;
    what = $sformatf("%s target %0d, recal %0d cycles after release", where, goal, after);
    bench.place_level(goal + 0.5);
    bench.expect_code(goal, 0.0, what);
    bench.assert_reset();
    bench.release_reset();
    bench.cycles(after);
    bench.set_recal(1'b1);
    if (high_cycles > 0) begin
      bench.cycles(high_cycles);
      bench.set_recal(1'b0);
    end
    bench.wait_done(what);
    bench.check_final(goal, what);
    frozen = bench.gclk_edges;
    bench.cycles(100);
    bench.check(bench.gclk_edges == frozen && bench.done, $sformatf("%s: no recalibration after done", what));
    if (bench.recal) bench.lower_recal(what);
    if (bench.code !== goal) wrong_codes++;
    $display("  %s: code %0d", what, bench.code);
  endtask

  // Hold recal high through one recalibration and well past it
  task automatic recal_held(input int first, input int second, input string where);
    string what;
    int frozen;
    what = $sformatf("%s recal held high from %0d to %0d", where, first, second);
    placed(first, first + 0.5, what);
    bench.place_level(second + 0.5);
    bench.expect_code(second, 0.0, what);
    bench.recalibrate(second, what);
    bench.place_level(first + 0.5);
    frozen = bench.gclk_edges;
    bench.cycles(400);
    bench.check(bench.gclk_edges == frozen && bench.done && bench.code == second,
                $sformatf("%s: a second recalibration started", what));
    bench.lower_recal(what);
    bench.recalibrate(first, $sformatf("%s, raised again", what));
    bench.lower_recal(what);
    if (bench.code !== first) wrong_codes++;
    $display("  %s: one recalibration while high, code %0d after the next", what, bench.code);
  endtask

  // Start a recalibration to a new level and step some cycles into it
  task automatic into_recal(input int first, input int second, input int after, input string what);
    placed(first, first + 0.5, what);
    bench.place_level(second + 0.5);
    bench.expect_code(second, 0.0, what);
    bench.set_recal(1'b1);
    while (bench.done) @(negedge bench.clk);
    @(negedge bench.clk);
    bench.decisions = 0;
    bench.cycles(after);
  endtask

  // Pulse rst_n some cycles into a recalibration
  task automatic reset_in_recal(input int first, input int second, input int after, input string where);
    string what;
    what = $sformatf("%s rst_n low %0d cycles into a recal from %0d to %0d", where, after, first, second);
    into_recal(first, second, after, what);
    @(negedge bench.clk);
    #3 bench.rst_n = 1'b0;
    bench.decisions = 0;
    #1 bench.check_reset_values($sformatf("at once (%s)", what));
    bench.cycles(3);
    bench.release_reset();
    bench.wait_done(what);
    bench.check_final(second, what);
    bench.lower_recal(what);
    if (bench.code !== second) wrong_codes++;
    $display("  %s: code %0d", what, bench.code);
  endtask

  // Pull the supply low some cycles into a recalibration and check that the outputs stay held
  task automatic supply_dip_in_recal(input int first, input int second, input int after, input string where);
    string what;
    real gm_held;
    bit held, moved;
    int waited;
    what = $sformatf("%s supply low %0d cycles into a recal from %0d to %0d", where, after, first, second);
    into_recal(first, second, after, what);
    gm_held = bench.model.gm_out;
    #3 bench.supply_drop();
    bench.cycles(2);
    held = bench.bias_hold;
    bench.cycles(20);
    bench.check(bench.code == 6'd32 && !bench.done && bench.sc_en && bench.bias_hold == held,
                $sformatf("%s: search restarted with hold %b", what, held));
    bench.supply_on();
    bench.decisions = 0;
    bench.wait_core_ok(what);
    moved = 1'b0;
    waited = 0;
    while (bench.decisions < Bits && waited < 300) begin
      if (held && bench.model.gm_out != gm_held) moved = 1'b1;
      @(negedge bench.clk);
      waited++;
    end
    bench.check(!moved, $sformatf("%s: outputs moved before the search ended", what));
    bench.wait_done(what);
    bench.check_final(second, what);
    bench.lower_recal(what);
    if (bench.code !== second) wrong_codes++;
    $display("  %s: hold %0b through the restart, code %0d", what, held, bench.code);
  endtask

  initial begin
    string where;

    $display("sakgm SAR testbench on the model");
    bench.start();
    $display("progress: table read, Cref %0.4f pF, clock period %0.1f ns",
             1e12 * bench.nominal_cref, 1e9 * bench.model.period);
    bench.wait_core_ok("power-up");
    bench.monitoring = 1'b1;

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
      supply_dip(20 + 10 * i, 10, 20, where);
      supply_dip(20 + 10 * i, 30, 20, where);
      supply_dip(20 + 10 * i, 55, 20, where);
      supply_dip(20 + 10 * i, 60, 20, where);
      supply_dip(20 + 10 * i, 78, 1, where);
      supply_dip(20 + 10 * i, 90, 20, where);
      supply_dip(20 + 10 * i, 110, 20, where);
      supply_dip(20 + 10 * i, 130, 1, where);
      supply_dip(20 + 10 * i, 150, 20, where);
      supply_dip(20 + 10 * i, 160, 20, where);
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
      reset_in_recal(30, 40 + i, 10, where);
      reset_in_recal(30, 40 + i, 90, where);
      reset_in_recal(30, 40 + i, 150, where);
      supply_dip_in_recal(30, 41 - i, 1, where);
      supply_dip_in_recal(30, 41 - i, 60, where);
      supply_dip_in_recal(5, 60 + i, 120, where);
      supply_dip_in_recal(60, 5 + i, 143, where);
      supply_dip_in_recal(30, 41 - i, 170, where);
    end

    $display("progress: %0d calibrations ended on a wrong code", wrong_codes);
    $display("failures = %0d", bench.failed);
    $display("checks = %0d", bench.passed + bench.failed);
    $finish(0);
  end

endmodule
