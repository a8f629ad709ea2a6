Design review
=============

The architecture was reviewed before design work began, by readers who had only the requirements and
the plan. They worked concrete cases by hand from the kit's model files. A second reading of the plan
added the cases R2-1 to R2-3, a review of the drawn core, the model and the logic added
findings 13 to 23, and a review of the outputs-valid landing added findings 24 to 29. Findings 13 to
27 and 29 are listed here; 28 is not yet built. Each case that held is listed below with its fix and the test or run that
covers it. "Exists" says whether that test or run is in the project now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - 1
     - The kit's cap corners move Cref by +10% (ss_cold, cap wcs) and -10% (ff_hot, cap bcs). Calibration
       makes gm follow Cref, so gm lands near +12% and -11% of the typical value, against the 7% goals.
     - fatal
     - None within the specification, which names cap_cmim for Cref. The goals gm_ss_cold_pct and
       gm_ff_hot_pct stay in signoff/pending. Every other error is kept small, and the calibration's own
       accuracy is held by the project row gm_cref (gm against fclk·Cref measured in the same run).
     - cal at ss_cold and ff_hot, figures gm_us and gm_cref_pct
     - yes
   * - 2
     - gm1·R is near 0.92, not 1 (slope factor and the M2 source above the substrate), so calibrated gm
       lands near the 90 uS floor. Short channels make it worse.
     - serious
     - The copy branch is scaled to the replica's gm·R at code 32 (11 units against 12), code 32 is
       re-centred on it, and M1, M2 and the replica pair use L = 4.1 um.
     - raw prints gm1r and gmrep_r at every corner; gm_typ
     - yes
   * - 3
     - The comparator would look at a sense node that slews by about 2 mV/ns at the end of phi1. The
       preamp's lag puts the code 2 to 5 LSB low.
     - serious
     - Matched track-and-hold switches on the sense node and on vr open at the end of phi1. The latch is
       strobed about 2.5 ns into phi2, on held inputs.
     - sense steps the branch current as an MSB decision does and prints the held error at the strobe
     - yes
   * - 4
     - Mismatch that calibration cannot see (core pair, PMOS mirror) and an undersized comparator.
     - serious
     - Core NMOS units of 26 um2, PMOS mirror units of 16 um2, preamp input devices of 60 um2, latch input
       devices of 4 um2.
     - offset (30 samples); model_mc, the calibrated gm over 20 seeds with each seed's core, mirrors,
       copy and comparator, row model_mc; ``make mismatch`` runs raw over 20 seeds at tt outside CI for
       the spread before calibration
     - yes
   * - 5
     - The SAR's clock power after done (about 34 uA) is hidden in Verilator, so idd reads low.
     - serious
     - The SAR's clock passes through a transistor-level sg13g2_lgcp_1 that done closes. The logic's
       leakage after done is the routed SAR's total from Liberty at the typical corner.
     - cal prints idd_ua with the clock gate in the deck; flow prints leakage_nw
     - yes
   * - 6
     - An early reset on a slow ramp calibrates at low supply and holds a wrong code.
     - serious
     - rst_n must be released above 0.97 V and at most 1.5 us after vdd crosses 90% (R2-3). The SAR
       waits for core_ok to stay high for 52 cycles and starts over if it falls.
     - startup prints core_ok_us at each ramp; the RTL bench and sar_bench (on the model) drop core_ok
       in the wait and mid-search and release reset early; cal_low and cal_late
     - yes
   * - 7
     - Trim switch resistance at the 31 to 32 carry makes a step of several LSB.
     - minor
     - Each switch's Ron is the same fraction of its segment (switch width scaled with the segment's
       conductance), so R stays linear in code.
     - raw prints carry_lsb at every corner
     - yes
   * - 8
     - A replica gain near 2 lowers its unity-gain frequency by 13%, and a large load drop pushes the tail
       toward triode at ss_cold.
     - minor
     - Gain of at least 3 at every corner. The load and tail now follow finding 11.
     - ugf prints gain and tail_margin_mv at every corner, rows replica_gain and replica_tail
     - yes
   * - 9
     - The whole-circuit run takes 5 to 15 minutes, so CI fits its time only if the corners run side by side.
     - minor
     - Few saved nodes, default tolerances with gear integration, no 100 us ramp of the whole circuit.
       The corners run side by side. The calibration decks run about three times faster since
       finding 23, and CI took 26.6 minutes on 2026-12-26 (commit e19fc23). With the recalibration on
       cal and cal_late it took 45 and 54.5 minutes (local runs of e37c670 and 806662c), over the
       30-minute aim (design notes, Run time of the calibration decks with the recalibration).
     - CI time, recorded with each landing
     - yes (the time is over the aim)
   * - 10
     - rppd's tc1 and gm·R over temperature give about +4.3% and -3.3% with the code held.
     - minor
     - Budget raised to 5%, inside the 6% stretch limit.
     - tempco
     - yes
   * - 11
     - The branch current spans about 7 to 17 uA, because a constant gm needs more current where mobility
       falls. At slow process with res and cap wcs, 1.08 V and 85 C, the replica's 43 kOhm loads dropped
       about 0.8 V, the tail sat 172 mV in triode and gm read 25% under fclk·Cref (ugf, schematic). At
       fast transistors, 1.32 V and 85 C with wcs passives, cal landed 7.4% under fclk·Cref.
     - serious
     - PMOS bleed sources mirrored from iin carry 4/5 of each side's current, so the 54 kOhm loads drop
       about 0.22 V at the top of the span and keep a gain above 3. The tail is a low-voltage cascode
       mirror. The replica is budgeted at 1.08 V and 85 C on every process corner.
     - ugf prints tail_margin_mv and gm_cref_pct; rows replica_tail and replica_gm_cref at every corner,
       replica_tail_hot_low and replica_gm_cref_hot_low at 1.08 V and 85 C; tempco prints
       tail_margin_min_mv; the crossings ff_wcs_hot and ss_wcs_hot_low
     - yes
   * - 12
     - pbias carried about 86 PMOS units of 16 um2, so the core settled with a time constant near 250 ns
       after a code step, and the current in M2 differed from the copy's by the charging current of pbias.
       The held comparator input was 4.5 LSB off its settled value at the next strobe after the 32 to 48
       step at ff_hot (step, schematic, 16-cycle bits), and cal ended 2 LSB from the static trim search.
     - serious
     - The outputs' mirror gates are switched off pbias while the bits are decided (bias_hold from the
       SAR) and hold the bias of code 32. Ch is 1 pF, so the sense node lags the copy current by about
       18 ns. The bits after the 16 and 8 LSB steps last 24 and 20 cycles, and the start-up wait is 52
       cycles, so the search still ends 160 cycles after core_ok.
     - step drives the real core, copy and switched-capacitor block through 32 to 48, 48 to 40 and 32 to
       16, row core_step at every corner; the RTL testbench checks each bit's length and bias_hold
     - yes
   * - 13
     - The sign-off extracts capacitance only, so it cannot see the wire resistance of the trim path. Each
       switch node ran on one 0.3 um Metal2 track of 53 to 72 um with single vias, and the 64-finger bit 0
       switch sat 20 to 50 um from its segment. Extracted with resistance, raw's 31 to 32 carry read 1.60,
       1.53 and 1.91 LSB at tt, ss_cold and ff_hot, and bit 0's bypass read 26 Ohm against the
       schematic's 2.2 Ohm.
     - serious
     - The trim path is redrawn. Each switch sits under its own segment, every node has Metal1 and Metal2
       plates with via arrays at the resistor heads, no Metal2 or Metal3 crosses a resistor body, and
       dummies fill the open places of the switch row. The switches have 16, 8, 4, 4, 2 and 1 fingers.
       With resistance the carry reads 1.09, 1.05 and 1.37 LSB. Bit 0's wiring is still about 1.4 Ohm
       against its 2.2 Ohm switch, and the MSB path carries a matching extra wire (design notes, Few wide
       switch fingers in the resistance extraction).
     - ``make trim-rc``, raw at tt, ss_cold and ff_hot on the core extracted with resistance, outside CI;
       raw's carry with capacitance only in CI (row trim_carry)
     - yes
   * - 14
     - The output gates held code 32's bias through the search and rejoined pbias in the clock edge in
       which the copy branch and the preamp turned off, and done rose at once. The copy's drain floated
       to vdd and its gate charge lifted pbias. cal read iout0 9.51 uA 50 ns after done and 11.09 uA
       1 us later at tt, and 7.28 against 9.47 uA at ss_cold.
     - serious
     - The SAR turns the comparison branches off at the last decision, with the gates of the copy
       and of the preamp's tail leaving pbias before they are pulled to vdd, rejoins the output gates one
       cycle later and raises done 74 cycles after the last decision. code_time is read at the last
       decision (findings 24 to 27).
     - cal prints iout_done_err_pct (iout0 over the cycle after done against the same cycle 2 us later)
       and done_time_us, project rows iout_at_done and done_time at every corner; the RTL testbench
       checks the order and the cycle counts, and sar_bench checks that the model's outputs carry the
       calibrated gm after done
     - yes
   * - 15
     - The model was compared with a static trim search that used the model's own held-level factor and
       vr pedestal and an ideal comparator, so the row model_gm read -0.03% while the model stood
       +1.32%, +1.77% and +0.31% from the whole circuit's calibration at tt, ss_cold and ff_hot. The
       planted comparator fault failed model_gm only because that reference had no comparator.
     - serious
     - The model bench runs the whole circuit's power-up search and its recalibration after a 5% clock
       step itself, at the same corner, and compares the model's gm after each with the replica's gm at
       the circuit's code on the same chip. The model bench's static search is gone. The model gained two terms from
       the block runs: eta and the vr pedestal at the recalibration's 52.5 MHz as well as at 50 MHz,
       and the pedestal taken against vr's operating point. The model then lands 1 LSB below the
       circuit after the power-up search at every corner (+0.89%, +1.05% and +0.49% at tt, ss_cold and
       ff_hot) and within 1 LSB after the recalibration (+0.92%, -0.03% and +0.59%). The residue is
       the search's history, 0.05 to 1.65 mV in the held difference at the last strobes (design
       notes, Model judged against its own search). The comparator fault is aimed at offset_mean.
     - model at every corner, rows model_gm and model_gm_recal; planted fault
       tests/faults/preamp_load_length.patch, caught by the project row offset_mean (offset bench, mean
       of its 30 samples)
     - yes
   * - 16
     - ngspice draws each device's mismatch in the order in which the netlist expands, and the model
       bench's decks placed their blocks in different orders, so one model_mc sample balanced the held
       level of one draw against vr of another.
     - serious
     - Each sample's block figures come from one ngspice session on one netlist, benches/model/chip.sp,
       which holds every block once in a fixed order. The analyses switch by alter and by alterparam
       with reset, which expands the netlist again in the same order. Before each of its four analyses
       the session repeats its first operating point and stops with an error unless the iout1 and
       iout2 loads and the replica's input carry the same currents within 1e-4. They agree within
       1e-5, where a new draw moves each by about 0.5%.
     - model_mc (20 seeds) and model (every corner), each session's draw check (draws_checked = 4)
     - yes
   * - 17
     - The SDC gave cmp a maximum input delay of 7.5 ns, from the strobe's start near 5 ns and the
       measured 2.4 ns decision, while comparator_decide_low allows 4 ns. With the strobe's start at
       slow process and 0.97 V (5.19 ns at 85 C, strobe bench) and 4 ns, cmp arrives 9.2 ns after the
       falling edge, past the 9 ns low phase, and setup failed by 1.140 ns slow and 0.402 ns fast.
     - moderate
     - The SAR raises strobe_en one cycle earlier, in the next to last cycle of each bit, and decides
       at the same edge as before, so the latch's held output is read one cycle after the strobe. The
       SDC keeps the 9.2 ns input delay and gives cmp a multicycle path of two periods for setup and
       one for hold. The slow corner's cells take a factor of 1.46 for the search at 0.97 V. The bit
       lengths and done are unchanged, and the step and sense benches read the new strobe.
     - flow, rows flow_setup_slow and flow_setup_fast (cmp's path meets setup by 18.662 and 19.548 ns);
       the RTL testbench checks that the last strobe falls in the cycle before the last decision
     - yes
   * - 18
     - Icarus takes an X on clk or rst_n as an edge or as the else branch of ``if (!rst_n)``, so the
       reset test's unknown inputs left no unknown output and proved nothing about the flops.
     - minor
     - The reset test powers up with every one of the RTL's 16 state registers forced to X and lets them
       go as rst_n falls, then checks every output after reset. A pytest checks that the forced list
       follows the RTL's registers.
     - sar_reset; planted fault tests/faults/sar_reset_flop.patch (recalibrating left out of the reset),
       caught with 2 unknown outputs
     - yes
   * - 19
     - The flow read the platform's Liberty of an older revision than the kit's, changed the M2, M4 and
       M5 track pitches and the global routing adjustment without a reason, and never ran the
       platform's KLayout DRC, so route_violations counted the router's own checks alone.
     - minor
     - The flow reads the kit's Liberty (revision 0.1.4; delays differ from the platform's 0.1.3 by
       under 0.7% on the SAR's cells) and routes on the platform's tracks and its 0.05 adjustment, with
       which the SAR routes clean. The platform's KLayout DRC deck runs on the routed GDS and its
       violations count in route_violations. Its global density and fill rules, 15 items over the bare
       block, are printed apart, because the chip meets them after its own fill.
     - flow, row flow_violations (figures route_violations, klayout_drc_violations and
       klayout_density_violations)
     - yes
   * - 20
     - The core settles with a time constant of 0.2 to 0.4 us, so a recalibration after a 5% clock
       step leaves iout0 about 5% off at the rejoin and within 0.5% only about 1 us later, past a 4 us
       frame.
     - serious
     - done rises 74 cycles after the last decision, when iout0 is within 0.5%. A recalibration takes
       233 to 234 cycles from recal to done, and the datasheet asks for an idle frame of at least 234
       cycles (4.68 us at 50 MHz).
     - cal prints recal_time_us and recal_done_err_pct at every corner after a 5% clock step (rows
       recal_time and recal_at_done)
     - yes
   * - 21
     - The held gates carry code 32's current, 0.70 times the calibrated current at ss_cold and 1.49
       times at ff_hot, so the rejoin moved iout0 and the core by tens of percent one cycle before done.
     - serious
     - As for finding 14. done waits 73 cycles after the rejoin, and the jump is the calibration's own
       correction.
     - cal's iout_done_err_pct at ss_cold and ff_hot (row iout_at_done)
     - yes
   * - 22
     - At ss_cold pbias sits near 0.33 V, where the hold switch's PMOS has no channel, so the NMOS's
       charge (about 5 fC) reaches the held gates uncancelled, about 1% of iout0.
     - serious
     - Each switch device has a dummy of 3/8 of its width on the held side, driven in antiphase. The
       kick bench reads -0.06, -0.21 and +0.25 fC net at tt, ss_cold and ff_hot (design notes, Hold
       switch charge not cancelled at ss_cold).
     - kick at every corner (no row); cal's recal_held_pct at every corner (row recal_held) and
       cal_late's at tt (row recal_held_late)
     - yes
   * - 23
     - Seven whole-circuit calibrations of 13 to 25 CPU minutes each set CI's time, and a recalibration
       bench would double it. ngspice lowers trtol from 7 to 1 once a deck holds an XSPICE device, which
       doubled the time steps, and 126 of the extracted core's 205 devices were trim switch fingers.
     - serious
     - The calibration decks use KLU and set xtrtol back to the default of 7. The output mirrors and the
       replica's bleed devices are written as one multi-finger device each, and the trim switches are
       drawn with 35 fingers in place of 126. Two cal runs at tt started together took 1164 CPU
       seconds on the earlier circuit and 380 with these changes (x0.33), with the same code at every
       corner and every figure at tt within 0.2%.
     - cal at tt before and after, side by side (design notes, Whole-circuit runs held to small time
       steps); CI's time, recorded with each landing
     - yes
   * - 24
     - When ref_en is low the copy's current flowed into a dummy drain, so it burned about 10 uA for
       ever after calibration: 40.0 uA of supply current at tt against 29.7 uA before.
     - serious
     - The copy's gates reach pbias through a complementary pass switch and are pulled to vdd while
       ref_en is low, and the dump is gone. The turn-off happens while the output gates are held.
     - cal prints copy_ua over 0.6 us after the power-up and again after the recalibration, row
       reference_off (at most 0.05 uA) at every corner, and preamp_ua for the preamp's tail the same
       way, row comparator_off (at most 0.05 uA) at every corner; idd (row idd)
     - yes
   * - 25
     - code_time read at the code's last change misread odd codes (3.14 us at ff_hot against its last
       decision at 3.46 us), and no row read when done rose.
     - moderate
     - code_time is read where ref_en falls, at the last decision, and cal prints done_time_us.
     - project row done_time (at most 5 us) at every corner; cal_late's done time in the datasheet
     - yes
   * - 26
     - The 60-cycle end wait had about one time constant of margin at ss_cold, and the rejoin's step
       grows toward the trim's ends. cal's end time was absolute, so a slower clock ended it early.
     - moderate
     - cal was run at the crossings nearest each end of the trim (codes 10 and 55). The output gates
       rejoin one cycle after the last decision and done rises 74 cycles after it, two time constants
       after iout0 is within 0.5% at both crossings. The calibration decks count their times in clock
       cycles.
     - ``signoff sim crossings/sakgm_crossings.toml cal --corner ss_wcs_hot_low,ss_bcs_cold``, outside CI
       (design notes, End wait sized at the trim's ends)
     - yes
   * - 27
     - The preamp's tail was switched at its source and kicked pbias by about 5 mV at each cmp_en edge,
       and at power-up the enables rise with the outputs connected. A recalibration in that order would
       move the outputs by several percent.
     - moderate
     - The tail is switched at its gate like the copy's. A recalibration raises bias_hold one cycle
       before the enables and lowers it one cycle after they fall. The copy's and the tail's switches
       are ordered by a delay cell so that the gates leave pbias before the pull-ups act and the
       pull-ups let go before the gates rejoin.
     - kick at every corner (no row, figures in the design notes); row recal_held
     - yes
   * - 29
     - With KLU and xtrtol = 7 a whole-circuit run whose clock stopped for 2 us mid-search stopped with
       'timestep too small', and a recalibration adds many more enable and clock edges.
     - moderate
     - Recalibrations at ff_hot and ss_cold stopped the same way at one point of the sequence, with
       the same step under KLU and Sparse, with trtol = 1 and with larger iteration limits or shunts,
       and the stop moved with the stepped clock's source. With a period and edges in whole multiples
       of 2^-37 s every corner ran through, and the decks keep KLU with xtrtol = 7 (design notes,
       Solver options on the recalibration runs). The cause was not found. An aborted run fails its
       rows.
     - cal at every corner and cal_late at tt with the recalibration, cal_low at every corner
     - yes
   * - S-1
     - Found in the sign-off runs, not in the plan's review. The sense node's track-and-hold switch lags
       the node's ramp during phi1, so the held sense voltage is about 3% under I/(fclk·Cref) at tt,
       and cal ends 2 LSB below the static trim search at every corner.
     - minor
     - Not mended in the circuit. The calibrated gm carries about +2% from it, inside the row gm_cref.
       The model carries it as eta, simulated at codes 16, 32 and 48 at every corner.
     - model prints eta at every corner in CI; cal (gm_cref_pct) against the static trim search of
       supply and ugf; the runs with ideal switches were made by hand and are not in CI
     - yes
   * - C-1
     - At slow process, -40 C and 0.97 V (crossing ss_cold_low) the offset bench's strobe lasted about
       2 ns, because its clock was high for 4.9 ns where phi2 lasts about 9.7 ns, and the latch did not
       resolve: the bench stopped with the first strobe leaving q high. The whole circuit's strobe there
       is 5.9 ns wide.
     - minor (bench)
     - The bench's clock is high for 9.5 ns, as phi2 is, and its overdrive step follows the first
       strobe. The latch decides 1 mV in 2.38 ns there.
     - offset at ss_cold with vdd = 0.97 V, project row comparator_decide_low (at most 4 ns);
       ``make crossings``
     - yes
   * - C-2
     - The step bench found no operating point with its supply fixed at 0.97 V at slow process and
       -40 C (crossing ss_cold_low), as the sense bench had before.
     - minor (bench)
     - The step bench's supply starts at 1.08 V where the corner's supply is lower and falls to it in
       100 ns.
     - step in ``make crossings`` at ss_cold_low
     - yes
   * - C-3
     - The crossings of the specification's ranges that no sign-off corner holds: slow and cold at
       0.97 V, fast and hot at 1.08 V, slow transistors with low passives (code toward 63), fast
       transistors with high passives (code toward 0), the largest branch current (slow, 85 C,
       1.08 V, high passives) and fast NMOS with slow PMOS, cold at 1.08 V.
     - serious
     - Each block's shortest bench and the whole-circuit calibration run once at each of them outside
       CI. Every figure meets the project's limits there; the figures are in the document Crossings.
       The largest branch current is also a sign-off case, at every corner with 1.08 V and 85 C (rows
       replica_tail_hot_low and replica_gm_cref_hot_low).
     - ``make crossings`` (raw, startup, sense, offset, ugf, step, cal)
     - yes
   * - R2-1
     - No binding row checks the real calibration at ss_cold and ff_hot. A wrong bit there hides behind
       the accepted Cref miss.
     - serious
     - Project row gm_cref holds cal's gm against fclk·Cref, measured in the same run, within 7% at every
       corner.
     - cal, figure gm_cref_pct
     - yes
   * - R2-2
     - On a 100 us ramp to 1.08 V the search runs near 0.97 to 1.01 V, which no budget or bench covered.
       With 1 um switches the switched-capacitor resistor read 8% high there, and the search ended 9 LSB
       high at ss_cold.
     - serious
     - The switched-capacitor switches are 3u/0.13u, so Cref settles within a phase at 0.97 V. cal_low
       holds the supply at 0.97 V through the search, then raises it to the corner's supply, and the project
       row gm_cref_low_supply holds its gm within 7% of fclk·Cref at every corner.
     - cal_low, figure gm_cref_pct, at every corner
     - yes
   * - R2-3
     - A power-on reset with a fixed threshold cannot meet a release window tied to 90% of the final
       supply for both 1.08 V and 1.32 V.
     - serious
     - The earliest release is now an absolute level, vdd above 0.97 V, and the latest is 1.5 us after the
       90% crossing, which the 5 us code time allows. cal_low runs the search at the earliest release and
       cal_late at the latest.
     - cal_low at every corner; cal_late at tt, project row code_time_late
     - yes
   * - M-1
     - Found while building the model. With eta and the vr pedestal taken at code 32 alone, the model
       ended 5 LSB below the whole circuit's search at ff_hot, because neither scales with the
       current.
     - serious
     - The model bench simulates the held levels at codes 16, 32 and 48 and the model follows them
       through the code. It lands 1 LSB below the whole circuit after the power-up search at every
       corner; that LSB is open (finding 15; design notes, Held levels taken at one code).
     - model at every corner, rows model_gm and model_gm_recal against the whole circuit
     - yes
   * - M-2
     - Found while building the model. A systematic comparator offset (one preamp load 9% long) moves
       the calibrated gm by several percent, and the static trim search on operating points, which
       compared with an ideal comparator, did not see it.
     - serious
     - The offset bench's mean over its 30 samples bounds the systematic offset (project row
       offset_mean, within 0.5 mV). The fault moves the whole circuit and the model alike, so the
       model bench is not the place to catch it (finding 15).
     - planted fault tests/faults/preamp_load_length.patch, caught by offset_mean
     - yes
   * - D-1
     - The datasheet's power-up counts left out core_ok's synchroniser, and its supply figure had no
       corners.
     - minor (document)
     - Now 164 and 238 cycles, and 1.2% at the sign-off corners.
     - sar_bench checks 164 + 74 cycles; nothing reads the datasheet
     - yes
