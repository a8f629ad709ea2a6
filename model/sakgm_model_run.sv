// sakgm calibration on the model

`timescale 1ns / 1ps

module sakgm_model_run;

  localparam real Period = 20.0;
  localparam int DoneTimeout = 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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
    .cmp       (cmp),
    .core_ok   (core_ok)
  );

  sakgm_sar sar (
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

  // Run the reference clock through the clock gate
  always #(Period / 2) clk = ~clk;
  always @(clk or clk_en) if (!clk) gate_open = clk_en;
  assign gclk = clk & gate_open;

  initial begin
    int waited;
    real vdd_run, temp_run;

    // Take the corner's supply and temperature unless others are given
    #1;
    if ($value$plusargs("vdd=%f", vdd_run)) model.vdd = vdd_run;
    if ($value$plusargs("temp=%f", temp_run)) model.temp = temp_run;
    $display("progress: model at %0.3f V, %0.1f C", model.vdd, model.temp);

    // Release reset once the core is up
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    waited = 0;
    while (!done && waited < DoneTimeout) begin
      @(negedge clk);
      waited++;
    end
    if (!done) $fatal(1, "sakgm_model_run: no done after %0d cycles", DoneTimeout);

    $display("code = %0d", code);
    $display("gm_us = %0.4f", 1e6 * model.gm);
    $display("resistance_ohm = %0.2f", model.resistance);
    $display("v1_mv = %0.4f", 1e3 * model.v1);
    $finish(0);
  end

endmodule
