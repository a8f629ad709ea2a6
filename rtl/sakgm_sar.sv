// sakgm trim search

module sakgm_sar (
  input  logic       clk,
  input  logic       clk_free,
  input  logic       rst_n,
  input  logic       recal,
  input  logic       cmp,
  input  logic       core_ok,
  output logic [5:0] code,
  output logic       strobe_en,
  output logic       sc_en,
  output logic       cmp_en,
  output logic       ref_en,
  output logic       done,
  output logic       clk_en,
  output logic       bias_hold
);

  logic recal_sync;

  // Synchronise recal on the free-running clock
  //
  // The synchroniser must not sit behind the clock gate, because its output
  // is what opens the gate after done.
  sakgm_sync recal_synchroniser (
    .clk   (clk_free),
    .rst_n (rst_n),
    .d     (recal),
    .q     (recal_sync)
  );

  sakgm_search search (
    .clk        (clk),
    .rst_n      (rst_n),
    .recal_sync (recal_sync),
    .cmp        (cmp),
    .core_ok    (core_ok),
    .code       (code),
    .strobe_en  (strobe_en),
    .sc_en      (sc_en),
    .cmp_en     (cmp_en),
    .ref_en     (ref_en),
    .done       (done),
    .clk_en     (clk_en),
    .bias_hold  (bias_hold)
  );

endmodule

module sakgm_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stages <= 2'b00;
    else        stages <= {stages[0], d};
  end

  assign q = stages[1];

endmodule

module sakgm_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       recal_sync,
  input  logic       cmp,
  input  logic       core_ok,
  output logic [5:0] code,
  output logic       strobe_en,
  output logic       sc_en,
  output logic       cmp_en,
  output logic       ref_en,
  output logic       done,
  output logic       clk_en,
  output logic       bias_hold
);

  localparam logic [6:0] SettleLast = 7'd51;
  localparam logic [2:0] BitsLast = 3'd5;
  localparam logic [5:0] CodeStart = 6'd32;

  // Settle wait of a recalibration, in cycles from the enables to the search
  //
  // The copy's gates turn on from vdd and kick pbias by 61 to 69 mV while the
  // outputs are held, and the code steps to 32 in the same cycle. After the
  // copy's turn-on alone pbias is back within 0.1 mV in 37 to 42 cycles, and
  // the first strobe comes 63 cycles after the enables. The settle counter is preset so that
  // it reaches SettleLast this many cycles after the enables rise.
  localparam logic [6:0] RecalWait = 7'd48;
  localparam logic [6:0] RecalFirst = SettleLast - RecalWait;

  // End of the search, in cycles after the last decision
  //
  // The comparison branches turn off at the last decision, and their gates
  // leave pbias before they are pulled up, so the output gates can rejoin
  // one cycle later. The rejoin moves the outputs by the calibration's own
  // correction, up to 60% of the final current at the crossings nearest the
  // trim's ends, and the core then settles with a time constant of 11 to 13
  // cycles. done follows 74 cycles after the last decision, two time
  // constants after iout0 is within 0.5% of its final value at those
  // crossings, and still within 5 us of the supply's 90% crossing.
  localparam logic [6:0] RejoinLast = 7'd0;
  localparam logic [6:0] DoneLast = 7'd73;

  logic [5:0] code_stored;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] core_ok_sync;
  logic       core_up;
  logic       recal_seen;
  logic       recal_start;
  logic       recalibrating;
  logic       running;
  logic       searching;
  logic       ending;
  logic       holding;
  logic [6:0] settle_cycles;
  logic [4:0] bit_cycles;
  logic [6:0] end_cycles;
  logic [2:0] bit_index;
  logic [5:0] trial;
  logic [4:0] bit_last;
  logic       decide;

  // Assert reset at once, release it on the second clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Synchronise core_ok
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) core_ok_sync <= 2'b00;
    else          core_ok_sync <= {core_ok_sync[0], core_ok};
  end

  assign core_up = core_ok_sync[1];

  // Follow the synchronised recal level at every gated edge
  //
  // A difference between the two opens the clock gate after done, so the
  // gate sees one edge for either edge of recal. Only a rising edge seen
  // while done is high starts a recalibration. Edges during a search are
  // taken up here and ignored.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) recal_seen <= 1'b0;
    else          recal_seen <= recal_sync;
  end

  assign recal_start = recal_sync && !recal_seen;

  // Decode the bit under trial
  //
  // The bits after the two largest code steps are longer, because the core
  // and the sense node must settle a 16 and an 8 LSB step to half an LSB
  // before the next strobe. The total stays at 160 cycles from the
  // synchronised core_ok.
  assign trial = CodeStart >> bit_index;

  always_comb begin
    case (bit_index)
      3'd1:    bit_last = 5'd23;
      3'd2:    bit_last = 5'd19;
      default: bit_last = 5'd15;
    endcase
  end

  assign decide = searching && bit_cycles == bit_last;

  // Sequence settle wait, search, hold and recalibration
  //
  // cmp has no synchroniser. strobe_en is high in the cycle before each
  // decision, so the latch fires in that cycle's low phase and cmp is sampled
  // one and a half cycles later, at the rising edge that ends the decision
  // cycle. The latch holds cmp until the next bit's strobe, so the SDC times
  // the path from cmp as a multicycle path from the falling edge.
  //
  // A recalibration raises the hold and drops done at its first edge, then
  // runs the power-up sequence from the settle wait with the hold kept high.
  // If core_ok falls meanwhile, the power-up sequence restarts from the
  // core_ok wait and the hold stays high until that search's rejoin.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code_stored   <= '0;
      settle_cycles <= '0;
      bit_cycles    <= '0;
      bit_index     <= '0;
      end_cycles    <= '0;
      searching     <= 1'b0;
      ending        <= 1'b0;
      holding       <= 1'b0;
      recalibrating <= 1'b0;
      strobe_en     <= 1'b0;
      running       <= 1'b0;
      done          <= 1'b0;
    end else if (!done) begin
      running <= !ending;

      if (!core_up) begin
        code_stored   <= '0;
        settle_cycles <= '0;
        bit_cycles    <= '0;
        bit_index     <= '0;
        end_cycles    <= '0;
        searching     <= 1'b0;
        ending        <= 1'b0;
        holding       <= recalibrating;
        strobe_en     <= 1'b0;
        running       <= 1'b1;
      end else if (ending) begin
        end_cycles <= end_cycles + 7'd1;
        if (end_cycles == RejoinLast) begin
          holding       <= 1'b0;
          recalibrating <= 1'b0;
        end
        if (end_cycles == DoneLast) done <= 1'b1;
      end else if (!searching) begin
        code_stored   <= '0;
        settle_cycles <= settle_cycles + 7'd1;
        searching     <= settle_cycles == SettleLast;
        holding       <= recalibrating || settle_cycles == SettleLast;
      end else begin
        bit_cycles <= decide ? '0 : bit_cycles + 5'd1;
        bit_index  <= decide ? bit_index + 3'd1 : bit_index;
        strobe_en  <= bit_cycles == bit_last - 5'd2;
      end

      if (core_up && decide) begin
        code_stored <= ((cmp ? code & ~trial : code) | (trial >> 1)) ^ CodeStart;
      end

      // Turn the comparison branches off with the last decision
      if (core_up && decide && bit_index == BitsLast) begin
        searching <= 1'b0;
        ending    <= 1'b1;
        running   <= 1'b0;
      end
    end else if (recal_start) begin
      // Start a recalibration, enables and code 32 one cycle later
      settle_cycles <= RecalFirst;
      bit_index     <= '0;
      end_cycles    <= '0;
      ending        <= 1'b0;
      holding       <= 1'b1;
      recalibrating <= 1'b1;
      done          <= 1'b0;
    end
  end

  // Drive the outputs from flops
  //
  // code is stored with bit 5 inverted and clk_en is high unless done is set
  // and recal is settled, so that the all-zero state that Verilator starts
  // from is the reset state of every output. The gated clock then runs from
  // time zero and the trim sees code 32 before the first reset edge reaches
  // the flops. clk_en changes only just after a clock edge, when done,
  // recal_seen or the synchroniser's output change, so it is settled long
  // before the gate's latch opens in the low phase.
  assign code   = code_stored ^ CodeStart;
  assign sc_en  = running;
  assign cmp_en = running;
  assign ref_en = running;
  assign clk_en = ~done | (recal_sync ^ recal_seen);

  // Hold the output bias through the search
  //
  // The outputs' mirror gates are switched off pbias while the bits are
  // decided, so that the core settles within a bit against the 38 mirror
  // units of the core and the copy alone, 44% of the 86 units on pbias.
  // Through a recalibration they keep the last calibrated bias instead.
  assign bias_hold = holding;

endmodule
