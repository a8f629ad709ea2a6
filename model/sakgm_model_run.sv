// sakgm calibration on the model

`timescale 1ns / 1ps

module sakgm_model_run;

  localparam real Period = 20.0;
  localparam real StepPeriod = 1e3 / 52.5;
  localparam int DoneTimeout = 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       recal = 1'b0;
  real        period_ns = Period;
  logic       gate_open;
  logic       gclk;
  logic       cmp, core_ok;
  logic [5:0] code;
  logic       strobe_en, sc_en, cmp_en, ref_en, done, clk_en, bias_hold;

  sakgm_model model (
    .clk       (clk),
    .code      (code),
    .sc_en     (sc_en),
    .ref_en    (ref_en),
    .cmp_en    (cmp_en),
    .strobe_en (strobe_en),
    .bias_hold (bias_hold),
    .cmp       (cmp),
    .core_ok   (core_ok)
  );

  sakgm_sar sar (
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

  // Run the reference clock through the clock gate
  always #(period_ns / 2) clk = ~clk;
  always @(clk or clk_en) if (!clk) gate_open = clk_en;
  assign gclk = clk & gate_open;

  // Release reset once the core is up, and wait for done
  task automatic calibrate;
    int waited;
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    waited = 0;
    while (!done && waited < DoneTimeout) begin
      @(negedge clk);
      waited++;
    end
    if (!done) $fatal(1, "sakgm_model_run: no done after %0d cycles", DoneTimeout);
  endtask

  // Pulse recal and wait for the recalibration's done
  task automatic recalibrate;
    int waited;
    @(negedge clk);
    #3 recal = 1'b1;
    waited = 0;
    while (done && waited < 10) begin
      @(negedge clk);
      waited++;
    end
    if (done) $fatal(1, "sakgm_model_run: recal started nothing");
    while (!done && waited < DoneTimeout) begin
      @(negedge clk);
      waited++;
    end
    if (!done) $fatal(1, "sakgm_model_run: no done after %0d cycles of a recalibration", DoneTimeout);
    recal = 1'b0;
    repeat (4) @(negedge clk);
  endtask

  // Give gm in uS at a supply and temperature with the code held
  task automatic gm_at(input real supply, input real celsius, output real gm_us);
    model.vdd = supply;
    model.temp = celsius;
    #1;
    gm_us = 1e6 * model.gm_out;
  endtask

  initial begin
    real vdd_run, temp_run, gm_low, gm_high, gm_ref, gm_now, drift;

    // Take the corner's supply and temperature unless others are given
    #1;
    if ($value$plusargs("vdd=%f", vdd_run)) model.vdd = vdd_run;
    if ($value$plusargs("temp=%f", temp_run)) model.temp = temp_run;
    vdd_run = model.vdd;
    temp_run = model.temp;
    $display("progress: model at %0.3f V, %0.1f C", model.vdd, model.temp);

    calibrate();
    $display("code = %0d", code);
    $display("gm_us = %0.4f", 1e6 * model.gm_out);
    $display("resistance_ohm = %0.2f", model.resistance);
    $display("v1_mv = %0.4f", 1e3 * model.v1);

    // Sweep the supply with the code held, as the supply bench does
    gm_low = 1e9;
    gm_high = 0.0;
    for (int step = 0; step <= 12; step++) begin
      gm_at(1.08 + 0.02 * step, temp_run, gm_now);
      if (gm_now < gm_low) gm_low = gm_now;
      if (gm_now > gm_high) gm_high = gm_now;
    end
    gm_at(1.2, temp_run, gm_ref);
    $display("supply_pct = %0.4f", 100.0 * (gm_high - gm_low) / gm_ref);

    // Trim at 25 C and sweep the temperature with the code held, as the tempco bench does
    model.vdd = vdd_run;
    model.temp = 25.0;
    calibrate();
    gm_at(vdd_run, 25.0, gm_ref);
    drift = 0.0;
    for (int step = 0; step <= 25; step++) begin
      gm_at(vdd_run, -40.0 + 5.0 * step, gm_now);
      if ((gm_now / gm_ref - 1.0) * (gm_now / gm_ref - 1.0) > drift * drift) drift = gm_now / gm_ref - 1.0;
    end
    $display("tempco_pct = %0.4f", 100.0 * (drift < 0.0 ? -drift : drift));

    // Step the clock by 5% and recalibrate, as cal does after its power-up figures
    model.vdd = vdd_run;
    model.temp = temp_run;
    calibrate();
    gm_ref = 1e6 * model.gm_out;
    @(negedge clk);
    period_ns = StepPeriod;
    repeat (4) @(negedge clk);
    recalibrate();
    $display("recal_code = %0d", code);
    $display("recal_gm_us = %0.4f", 1e6 * model.gm_out);
    $display("recal_gm_step_pct = %0.4f", 100.0 * (1e6 * model.gm_out / gm_ref - 1.0));

    // List gm against code at the corner, for the datasheet
    model.vdd = vdd_run;
    model.temp = temp_run;
    for (int value = 0; value < 64; value++) begin
      force model.code = value[5:0];
      #1;
      $display("code_sweep %0d %0.4f %0.2f", value, 1e6 * model.gm_out, model.resistance);
    end
    release model.code;
    $finish(0);
  end

endmodule
