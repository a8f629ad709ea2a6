// sakgm trim search

module sakgm_sar (
  input  logic       clk,
  input  logic       rst_n,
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

  localparam logic [5:0] SettleLast = 6'd51;
  localparam logic [2:0] BitsLast = 3'd5;
  localparam logic [5:0] CodeStart = 6'd32;

  // End of the search, in cycles after the last decision
  //
  // The comparison branches turn off at the last decision. The output gates
  // rejoin pbias once the core has settled without them, and done waits for
  // the outputs to settle within 0.5% after the rejoin, whose step is the
  // calibration's own correction of up to half the current at the trim's ends.
  // The core then settles with a time constant near 0.23 us, and ss_cold
  // needs about 48 cycles from the last decision to reach 0.5%, so 60 cycles
  // leave about one time constant of margin.
  localparam logic [6:0] RejoinLast = 7'd7;
  localparam logic [6:0] DoneLast = 7'd59;

  logic [5:0] code_stored;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] core_ok_sync;
  logic       core_up;
  logic       running;
  logic       searching;
  logic       ending;
  logic       holding;
  logic [5:0] settle_cycles;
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

  // Decode the bit under trial
  //
  // The bits after the two largest code steps are longer, because the core
  // and the sense node must settle a 16 and an 8 LSB step to half an LSB
  // before the next strobe. The total stays at 160 cycles from core_ok.
  assign trial = CodeStart >> bit_index;

  always_comb begin
    case (bit_index)
      3'd1:    bit_last = 5'd23;
      3'd2:    bit_last = 5'd19;
      default: bit_last = 5'd15;
    endcase
  end

  assign decide = searching && bit_cycles == bit_last;

  // Sequence settle wait, search and hold
  //
  // cmp has no synchroniser. The latch fires in the low phase of the strobe
  // cycle and cmp is sampled at the following rising edge, half a cycle later,
  // so the path from cmp is a timing exception of one half cycle from the
  // falling edge and must be checked as such.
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
        holding       <= 1'b0;
        strobe_en     <= 1'b0;
        running       <= 1'b1;
      end else if (ending) begin
        end_cycles <= end_cycles + 7'd1;
        if (end_cycles == RejoinLast) holding <= 1'b0;
        if (end_cycles == DoneLast)   done    <= 1'b1;
      end else if (!searching) begin
        settle_cycles <= settle_cycles + 6'd1;
        searching     <= settle_cycles == SettleLast;
        holding       <= settle_cycles == SettleLast;
      end else begin
        bit_cycles <= decide ? '0 : bit_cycles + 5'd1;
        bit_index  <= decide ? bit_index + 3'd1 : bit_index;
        strobe_en  <= bit_cycles == bit_last - 5'd1;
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
    end
  end

  // Drive the outputs from single flops
  //
  // code is stored with bit 5 inverted and clk_en is the inverted done flop,
  // so that the all-zero state that Verilator starts from is the reset state
  // of every output. The gated clock then runs from time zero and the trim
  // sees code 32 before the first reset edge reaches the flops.
  assign code   = code_stored ^ CodeStart;
  assign sc_en  = running;
  assign cmp_en = running;
  assign ref_en = running;
  assign clk_en = ~done;

  // Hold the output bias through the search
  //
  // The outputs' mirror gates are switched off pbias while the bits are
  // decided, so that the core settles within a bit against the 38 mirror
  // units of the core and the copy alone, 44% of the 86 units on pbias.
  assign bias_hold = holding;

endmodule
