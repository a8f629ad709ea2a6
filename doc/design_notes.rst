Design notes
============

Each entry is a failure met while building sakgm, with its cause and the fix that is now in the design.

Circuits
--------

Core current moved with the supply
   Without cascodes the kit's long NMOS gains about 6% of current for 0.24 V more drain voltage, and the
   PMOS about 1%, so the held gm followed the supply by several percent over 1.08 to 1.32 V. The core now
   cascodes M2's drain and both PMOS drains, each cascode biased from its own quarter-current branch.

Preamp tail at a sixth of its current
   The preamp's tail was sized against a one-unit pbias diode at 10 uA, but the core's diode has twelve
   4u/4u units, so the tail carried about 2/12 of the branch current. The tail is now
   24u/1u (six fingers), with the enable switch in its source. The offset bench (schematic)
   now reads a gain of 5.3 at tt and 6.6 at ss_cold. An operating point of the preamp on the extracted
   core at code 32, run by hand outside CI, gives a tail current of 18.1 uA at tt, 11.4 uA at ss_cold
   and 28.1 uA at ff_hot, about 1.7 times the branch current, because the tail's 1 um channel and
   the diode's 4 um ones do not scale exactly.

Switched-capacitor resistor short of charge at low supply
   With 1u/0.13u switches Cref settled for fewer than three time constants a phase at 0.97 V, slow and cold
   (Ron near 1.5 kOhm against 2.2 pF). R_sc read 8% high there and 2.5% high at 1.08 V, so a search at the
   lowest release supply ended 9 LSB high and gm 7.9% under fclk·Cref (cal_low at ss_cold, schematic). The
   switches are now 3u/0.13u. In runs of the sense bench (schematic) at tt, ss_cold at 1.08 V and 0.97 V,
   and ff_hot, the held V1 now spreads by 0.5% against its ideal value, where it spread by 7.7% before.

Preamp lag read as offset at ff_hot
   The preamp's inputs track the sense node through phi1, while it ramps at about 1.8 mV/ns, and its
   outputs lag by about 1.3 ns. The strobe came only 0.8 ns after the hold at ff_hot (the delay cells are
   fast there), so the latch saw about 8 mV of leftover lag, 1.9 mV at the input. The search ended 4 LSB
   under the trim search's code and gm 4.3% over fclk·Cref. The preamp outputs are now shorted while the
   inputs track and released with the hold, so an early strobe sees a smaller signal but never a wrong
   sign, and the strobe waits four delay cells instead of two.

Core still settling at the strobe
   The sense bench steps the branch current ideally, but in the whole circuit the core itself settles
   slowly after a code step. pbias carried about 86 mirror units of 16 um2 (the core, the copy, the four
   outputs), and the current in M2 differs from the copy's by the charging current of that node while it
   settles. The sense node also lagged the copy current by about 60 ns through Ch = 4 pF. In cal at ff_hot
   the search ended at code 51 where a static trim search gives 53. The step bench, which drives the real
   core, copy and switched-capacitor block through the first decisions' code steps, read 4.5 LSB (32 to
   48), 2.4 LSB (48 to 40) and 5.2 LSB (32 to 16) of held error at the next strobe at ff_hot (schematic,
   16-cycle bits). Three changes mend it. The outputs' mirror gates leave pbias through a switch while the
   bits are decided and hold the bias of code 32, which removes 48 of the 86 units. Ch is 1 pF, so the
   sense node keeps a third of an error each cycle instead of two thirds. The bits after the 16 and 8 LSB
   steps last 24 and 20 cycles and the start-up wait 52, so the search still ends 160 cycles after
   core_ok. Ch alone gave 3.1 to 3.8 LSB and the switch with Ch of 1 pF 1.0 to 1.1 LSB at 16 cycles
   (step bench at ff_hot, schematic).

Hold switch slowing start-up
   The first hold switch between pbias and the outputs' mirror gates was a 1u/0.13u transmission gate.
   At power-up the 48 output units charge through it, and core_startup read 0.81 us to 95% at ss_cold
   (extracted core), close to the 1 us row. The switch is now 16u (NMOS) and 8u (PMOS), two fingers each,
   and the same bench reads 0.54 us at worst.

Held sense voltage under I/(fclk·Cref) (open)
   cal ends 2 LSB below the static trim search at all three corners (codes 30, 14 and 51 against 32,
   16 and 53, sign-off run of 2026-12-25), while the step bench reads 0.28 LSB at most, so it is not
   the core's settling. Runs of the sense deck at tt (schematic switched-capacitor block, copy current
   measured through a 0 V source) read a held sense voltage of 67.90 mV for 7.042 uA, where
   I/(fclk·Cref) is 70.45 mV (-3.6%); 68.34 mV with ideal switches in place of the two Cref switches
   (-3.0%); and 71.10 mV with those and an ideal switch in place of the sense node's track-and-hold
   switch (+1.0%). The track-and-hold switch thus takes 2.8 mV off the held voltage. Part of that is
   its pedestal, which the matched switch on vr cancels in the comparison. The rest is lag, by hand
   estimate about 1.5 mV: the sense node still rises during phi1 at I/(Ch + Cref), about 2.3 mV/ns,
   and the 0.5u/0.13u switch with its 216 fF has a time constant near 0.65 ns. That lag is about 2%
   of V1 whatever the current, and vr, which holds a steady voltage, has none to cancel it. The
   separation into pedestal and lag was not simulated. The calibrated gm carries it: +1.9% to +2.9%
   against fclk·Cref (cal, extracted core), inside the row gm_cref. Not mended yet; the choices are a
   faster matched track-and-hold or a copy ratio that includes the lag.

Output current not settled at done
   In the first circuit done rose in the edge that rejoined the output gates and turned off the copy
   branch and the preamp. A run of cal at tt (extracted core) read iout0 at 9.51 uA 50 ns after done
   and 11.09 uA 1 us later. Three steps fell on that edge. The held gates carried the bias of code 32,
   so the rejoin is the calibration's own correction, 0.70 to 1.49 times the final current at ss_cold
   and ff_hot. The copy's drain floated to vdd and its gate charge lifted pbias by about 7 mV. The
   preamp's tail turned off. The search now ends in steps. The comparison branches turn off at the last
   decision, with their gates switched off pbias (Copy current kept after calibration), the output
   gates rejoin pbias one cycle later, and done rises 74 cycles after the last decision (End wait
   sized at the trim's ends). code_time is read at the last decision, where ref_en falls, because an
   odd final code last changes one decision earlier (ff_hot read 3.14 us against its last decision at
   3.46 us).

Copy current kept after calibration
   The first outputs-valid circuit steered the copy's current into a dummy drain of about 10 kOhm
   while ref_en was low, so that its gate charge never moved pbias. The copy then drew its current for
   ever: 40.0 uA of supply current after calibration at tt against 29.7 uA before (cal, extracted
   core). The copy's eleven gates now reach pbias through a small complementary pass switch and are
   pulled to vdd by a PMOS while ref_en is low, and the dump is gone. A delay cell with nand2, inv and
   or2 cells orders the switches: as ref_en falls the pass switch opens one delay before the pull-up
   and the drain switch act, and as ref_en rises the drain switch closes and the pull-up lets go one
   delay before the pass switch closes. The preamp's tail is switched at its gate in the same way.

   The kick bench (core, outputs, switched-capacitor block and preamp, ``signoff sim signoff/sakgm.toml
   kick``, extracted core) reads the copy's current with ref_en low at 0.0060, 0.0038 and 0.0068 uA at
   tt, ss_cold and ff_hot, against 9.90, 6.54 and 14.73 uA with the dump. The copy's turn-on kicks
   pbias by +61 to +69 mV, because its gates come from vdd, and turning it off moves pbias by about
   1 mV. A copy whose gates keep their own bias while off kicked by 6.9 mV against 7.3 mV at tt in a
   first run with an NMOS pass switch alone, and its gates would drift with leakage over a long idle
   frame. It was not chosen, and its drift was not measured. Both turn-ons happen with the output gates
   held, which costs a longer settle wait at a recalibration (Recalibration settle wait).

Copy's gates slow through their pass switch
   pbias sits only 0.44 to 0.48 V under vdd at tt and ff_hot, so an NMOS pass switch whose gate goes to
   vdd barely conducts there. With an NMOS of 1 um alone pbias was still more than 0.1 mV off 1.1 us
   after the copy turned on (kick bench), and in a whole-circuit run the search at ss_cold ended at
   code 0 and a recalibration at tt ended 16 LSB low. The pass switches of the copy and of the preamp's
   tail became complementary pairs of 1 um, because a PMOS alone has no channel at ss_cold on 0.97 V.

   That pair still left both devices with only about 0.54 V of drive at ss_cold, where pbias sits near
   0.54 V on 1.08 V, and it read 169 kOhm there (operating point, slow corner, -40 C). The copy's 1.8 pF
   of gates then followed pbias with a time constant near 0.3 us, so after a code step the copy lagged
   the core. The step bench read 6.07 LSB at ss_cold against the row's 0.5 (0.32 at ff_hot). In cal at
   ss_cold the power-up search still ended at code 15, but the recalibration at 52.5 MHz decided
   "R too large" at code 8 with vr_h 3.4 mV above vsc_h and ended at code 7, gm +5.9% against
   fclk·Cref, and at ss_bcs_cold the power-up search ended at code 60 where the earlier circuit ended
   at 55. The copy's pair is now 8 um of each device, 6.7 kOhm at ss_cold (12 ns on its gates), and the
   preamp tail's pair 4 um.

Enable edges kicking pbias
   The preamp's tail was switched at its source, so it gained or lost its channel charge at every
   cmp_en edge: +4.4 mV on pbias as it turned on and -4.9 mV as it turned off at tt, with the outputs
   held (kick bench on the earlier circuit). At power-up the enables rise 52 cycles before bias_hold,
   and a recalibration in that order would have moved the outputs by several percent. The tail is now
   switched at its gate, and a recalibration raises bias_hold one cycle before any enable and lowers
   it one cycle after the last one has fallen.

   With the outputs connected, turning the branches on moves iout0 by -22 to -26%, so they only turn on
   while bias_hold is high, except at power-up, where the outputs are not yet valid. Turning the preamp
   off still moves pbias by -2.0 to -3.8 mV with the outputs held. The cause was not found; the input
   pair's gate charge reaching vr through the track-and-hold was suspected and not checked. The output
   gates rejoin one cycle later, and the kick decays with the rest of the rejoin before done.

   Kick bench figures (``signoff sim signoff/sakgm.toml kick --corner tt,ss_cold,ff_hot``, extracted
   core, final netlists with the 8 um pass switch; cycle means of iout0 against the cycle before the
   edge):

   =============================================  ==========  ==========  ==========
   Figure                                         tt          ss_cold     ff_hot
   =============================================  ==========  ==========  ==========
   iout0, bias_hold rising alone (%)              +0.025      +0.067      -0.058
   iout0 held, each enable edge (%)               -0.06       -0.03       -0.14
   iout0 connected, cmp_en / ref_en rising (%)    -5.5/-26.8  -6.2/-29.3  -4.2/-22.2
   iout0 connected, cmp_en / ref_en falling (%)   +2.0/-0.1   +3.1/+0.1   +2.0/-0.4
   pbias, preamp on / off (mV)                    +15.8/-2.6  +13.8/-1.8  +16.1/-3.7
   pbias, copy on / off (mV)                      +66.6/+0.8  +61.1/+0.7  +69.4/+1.1
   pbias within 0.1 mV after the copy's turn-on   38 cycles   42 cycles   37 cycles
   copy's current with ref_en low (uA)            0.0060      0.0038      0.0068
   =============================================  ==========  ==========  ==========

   The held figures at ff_hot include the held node's own drift over the bench's window. The bench's
   raw maxima first read -74% and +60% from displacement currents of under a nanosecond at the switch
   edges, so it compares clock-cycle means.

Hold switch charge not cancelled at ss_cold
   The output gates' switch was an NMOS of 16 um and a PMOS of 8 um. At ss_cold pbias sits near 0.33 V,
   where the PMOS has no channel, so the NMOS's charge reached the held gates uncancelled: -4.8 fC and
   +1.38% of iout0 at ss_cold, -4.8 fC and +0.98% at tt (kick bench). Each switch now has a dummy of
   3/8 of its width on the held side, driven in antiphase, the NMOS dummy one inverter after its
   switch. Half-size dummies over-cancelled, +1.3 to +1.8 fC, because the core's side takes more than
   half of the switch's charge and the late dummy draws all of its own from the held side. The 3/8
   dummies leave -0.06, -0.21 and +0.25 fC at tt, ss_cold and ff_hot, and +0.012, +0.060 and -0.037% of
   iout0.

Held gates drooping at ff_hot
   With the outputs held through a recalibration at ff_hot, iout0 fell steadily by about 0.23% a
   microsecond and read -0.66% in the last clock cycles of the 3 us hold (cal at ff_hot, row
   recal_held at 0.5%). Operating points of the output block with the held node fixed at 0.88 V read
   1.89 nA flowing into it at ff_hot, 0.47 nA at tt and 0.25 nA at ss_cold, nearly all of it gate
   tunnelling of the 48 output units, since the block without them read -0.065 nA. A NMOS gate of
   100 um2 on the held node leaks 21 times the outputs' current at ff_hot and a third of it at ss_cold,
   so it cannot cancel it over the corners. An off NMOS of 1u/0.13u with its drain on the held node
   leaks 1.42 nA at ff_hot, 16 pA at tt and 0.01 pA at ss_cold, which follows the tunnelling where it
   matters and does nothing where it does not, so the output block now carries one.

Recalibration settle wait
   A recalibration steps the code to 32 and turns the copy and the preamp on in one cycle, with the
   outputs held. In the kick bench with the final netlists pbias came back within 0.1 mV (about
   0.04 LSB) 38, 42 and 37 cycles after the copy's turn-on at tt, ss_cold and ff_hot. With the earlier
   1 um pass switches a turn-on together with a code step took 34 and 58 cycles from code 2 to 32 at tt
   and ss_cold, and 45 cycles from 62 to 32 at tt; those steps were not rerun on the final netlists,
   and the step from 62 at ss_cold and any step at ff_hot were not run. The SAR waits 48 cycles, and
   the first strobe comes 15 cycles later, 63 cycles after the enables.

End wait sized at the trim's ends
   The end wait was sized from ss_cold's 48 cycles, about one time constant short of 60. The rejoin's
   step grows toward the trim's ends, so cal was run at the two crossings whose codes lie nearest the
   ends, with iout0 written out (``signoff sim crossings/sakgm_crossings.toml cal --corner
   ss_wcs_hot_low,ss_bcs_cold``, extracted core, on the circuit with the rejoin 8 cycles after the last
   decision). At ss_bcs_cold (code 55) the held gates carried 1.37 times the final current, and at
   ss_wcs_hot_low (code 10) 0.68 times. After the rejoin the clock-cycle mean of iout0 decayed with a
   time constant of 13.1 cycles (0.26 us) and 10.6 cycles (0.21 us), and came within 0.5% of its final
   value 54.5 and 47 cycles after the last decision. Two time constants more give 81 cycles, which would
   put done 5.1 us after the supply's 90% crossing, against the row done_time's 5 us.

   The copy's and the preamp's turn-off now leave pbias alone within a few mV, so the output gates
   rejoin one cycle after the last decision instead of eight, and done rises 74 cycles after it. That
   leaves 47.5 cycles to 0.5% and 26.5 cycles, two time constants at ss_bcs_cold, of margin, and done
   4.94 us after the crossing with the standard release. Codes nearer the ends than 10 and 55 (0 to 9
   and 56 to 63) were not run.

cal_low ended before its settled window at ss_cold
   cal_low first ended at a fixed time after the start of the supply ramp. At ss_cold the supply
   reaches the 0.97 V release level later on its ramp to 1.08 V, done came 90 ns later than at tt,
   and the run ended 0.7 ns short of done + 2.6 us, so the measure script stopped with its error
   (signoff run of the merged circuit, 2026-12-26). The deck now ends 7.2 us after the supply
   reaches the release level.

Replica tail after calibration at the largest branch current (open)
   cal prints the replica's tail margin after done. At ss_wcs_hot_low (slow, 85 C, 1.08 V, res and
   cap wcs) the whole circuit's search ends at code 10 where ugf's static search ends at 13, and the
   margin fell from ugf's 23 mV to 0.6 mV (crossings run of 2026-12-26, extracted core, circuit before
   the recalibration). On the circuit with the recalibration the search there ends at code 9 and the
   margin reads -6.9 mV, so the tail sits just inside triode (``signoff sim
   crossings/sakgm_crossings.toml cal --corner ss_wcs_hot_low``, before the off NMOS on the held
   gates was added). No row judges cal's
   margin. A wider tail margin needs a lower tail Vdsat, a smaller drop in the loads at the largest
   branch current, or a search that lands on the static search's code. Not mended yet.

Calibrated gm at ss_cold and ff_hot against the typical (out of reach)
   The goals gm_ss_cold_pct and gm_ff_hot_pct ask for the calibrated gm within 7% of its typical
   value. Calibration sets gm to fclk·Cref, and the kit's MIM corners move Cref to 2.198 pF at
   ss_cold and 1.800 pF at ff_hot against 1.999 pF at tt (Cref measured in cal, 2026-12-25), that is
   +10.0% and -10.0%. With no calibration error at all gm would miss both goals by 3%. Three recorded
   attempts:

   1. Plan, by hand from the kit's corner files: +12% and -11%, with the copy ratio and the
      track-and-hold errors then expected.
   2. Whole circuit on the schematic (``signoff sim signoff/sakgm.toml cal --schematic``,
      2026-12-25): +10.3% and -9.1%, with the calibration's own error against fclk·Cref held to
      +3.0% and +3.7% (row gm_cref).
   3. Whole circuit on the extracted core (``signoff run signoff/sakgm.toml``, 2026-12-25): +10.1%
      and -9.1%, with +2.0% and +2.9% against fclk·Cref.

   Both goals stay in signoff/pending with this record. The specification names a cap_cmim for
   Cref, and gm following Cref is the IP's function, so no circuit within it meets them.

Held levels taken at one code
   The model first took eta and the vr side's pedestal from the held levels at code 32 alone, and
   ended 5 LSB below the whole circuit's search at ff_hot (code 46 against cal's 51), 2 LSB above
   at ss_cold and 1 LSB below at tt. Held-level runs at the codes around each corner's result, with
   the strobe in the 20th cycle and the latch's decision read, put the whole circuit's trip at 50,
   13 and 29, and showed that the held difference is not a fixed fraction of the sense level: at
   tt the vr side's pedestal moves from +1.2 mV at code 16 to -1.9 mV at code 48, and eta from
   0.958 to 0.973. The model bench now runs the held-level deck at codes 16, 32 and 48 and the model
   follows both figures through them. The model then lands on 29, 13 and 50 at tt, ss_cold and
   ff_hot, 1 LSB below cal at each corner (about 0.9% of gm). That last LSB is open: the held-level
   deck starts from an operating point and the search from the previous code, and the two were not
   separated.

Replica tail in triode at the largest branch current
   A constant gm needs a current of gm·Vov/2, so the branch runs at about 17 uA at slow process, 85 C and
   1.08 V with the passives high. The 43 kOhm loads then dropped about 0.8 V, the tail sat up to 172 mV in
   triode and gm came out 25% under fclk·Cref (ugf at ss_cold with 1.08 V and 85 C, schematic). tempco read
   15.8% at ss_cold for the same reason. PMOS bleed sources now carry 4/5 of each side's current, so a
   54 kOhm load drops about 0.22 V, and a low-voltage cascode tail needs less headroom for the same accuracy
   than the degenerated one. The same run now reads a tail margin of 20 mV and gm 2.2% under fclk·Cref.

Tail mirror error with the bleed
   With the bleed the tail node moves by about 0.5 V between corners, and the degenerated single tail
   device gave up to 9% more current (gm 5% over fclk·Cref at ff_hot, ugf, schematic). The cascode
   mirror with 32u/8u sinks keeps the ratio within 3%. Narrower sinks were more accurate but left the
   cascode in triode at the hot low-supply corner.

Replica gain under 3 at ff_hot (earlier design)
   At ff_hot gm calibrates near 90 uS, because Cref is 10% low there, and rppd sits at its low corner, so
   38 kOhm loads gave a gain of 2.88. The loads then went to 43 kOhm, with the tail units widened to 48u/8u
   and their degeneration cut to 6 kOhm. Both were replaced when the tail was found in triode at the
   largest branch current (Replica tail in triode at the largest branch current): the loads are now about 55 kOhm (rppd, 1u by 34u) with PMOS
   bleeds carrying 4/5 of each side's current, and the tail is a low-voltage cascode mirror of 32u/8u
   sinks under 96u/4u cascodes.

Layout
------

pSD gaps between PMOS units
   PMOS units placed 0.6 um apart left gaps of 0.22 to 0.24 um between the PCells' own pSD shapes, against
   the 0.31 um of rule pSD.b. One pSD rectangle now covers each PMOS row.

Floating sources at the first LVS
   The vdd track of the NMOS cascode bias sources and the PMOS cascode bias diode had no Via2 to the vdd
   column, so three source nets floated and LVS failed. The via is drawn now.

Wide-metal check hid a gap behind its own edge
   With shielding on, which is KLayout's default for space checks, a gap between a wide arm and a narrow
   arm of the same shape was never flagged, because the wide part's own edge hid it. The project's rule
   script runs its space checks without shielding.

Trim carry broken by the switch wiring
   The first drawing ran each switch node of the trim string on one 0.3 um Metal2 track of 53 to 72 um
   with single vias, and placed the 64-finger bit 0 switch 20 to 50 um from its segment's heads. The
   sign-off extracts capacitance only and read a carry of 1.08 to 1.33 LSB. Extracted with
   resistance, raw read 1.60 LSB at tt, 1.53 at ss_cold and 1.91 at ff_hot, against the row's
   1.5 LSB, because the wiring in the bypass of bits 0 to 4 did not scale with their switches.
   The six bits now share row B with each switch under its own segment. The heads of a node are
   joined by a Metal1 and Metal2 plate with two rows of vias, the two nodes at the far ends of the
   units reach the switches on Metal3 columns between the units, and every switch strip carries
   Metal2 (and Metal3 on one terminal) over its whole length. Metal3 now covers no rppd unit. The
   fixed part moved to row A, and dummies fill the rows' ends and the row B places that were empty.
   ``make trim-rc`` reads 1.09, 1.05 and 1.37 LSB (extracted with resistance), against 1.07, 1.04
   and 1.34 LSB with capacitance only.

Few wide switch fingers in the resistance extraction
   The switches were redrawn with fewer, wider fingers (16 um, and 8 um for bits 3 to 5), 35 devices
   where there were 126, to shorten the whole-circuit runs. Magic's resistance extraction charges
   each finger's source or drain strip about 3 to 3.5 Ohm, nearly whatever its length, so a switch
   of few fingers gets more wiring than its Ron would scale to. With one-finger bits 4 and 5 the carry read 1.49 LSB
   at ff_hot (extracted with resistance). Bits 3 and 4 now have four and two 8 um fingers, and the
   MSB switch reaches the vss plate through a narrow Metal3 bar and two Via2 cuts, about 8 Ohm more,
   which is its share of the wiring next to the lower bits. Two runs of cal at tt side by side
   (capacitance-only extraction) took 955 CPU seconds with the new drawing and 1162 with the old
   one, for the same code 30 and gm within 0.03%.

Benches and simulation
----------------------

Replica bias passes that never settled
   The trim-search benches set the replica's inputs to its output level by four undamped operating
   points. Where the tail enters triode (slow process at 1.08 V from about -10 C upward) each pass
   overshot, inputs and outputs ended up to 0.44 V apart, and tempco printed 62% at ss_cold from that
   point. The passes now step 0.3 of the way, run until the level agrees within 0.1 mV, and stop the run
   with an error if it never does.

Offset bench strobe too short at the slow, cold, low-supply crossing
   The offset bench made its strobe from a clock high for 4.9 ns, where phi2 in the switched-capacitor
   block lasts about 9.7 ns. At slow process, -40 C and 0.97 V (``make crossings``, corner
   ss_cold_low) six delay cells left a strobe of about 2 ns, the latch's outputs reached only 0.35 to
   0.42 V before it ended, and the bench stopped with the first strobe leaving q high. The whole
   circuit was not affected: its strobe there is 5.9 ns wide and starts 4.1 ns after phi2 (a run of
   the sense deck at that corner). The bench's clock is now high for 9.5 ns and its overdrive step
   comes after the first strobe. The latch then decides 1 mV in 2.38 ns at that crossing, and the
   project row comparator_decide_low holds it to 4 ns at ss_cold and 0.97 V. The offset at tt reads
   0.997 mV sigma over 30 samples, where it read 0.998 mV.

Strobe edges stopped the solver at a stiff supply
   With the supply fed through 1 Ohm and nothing else on vdd, the latch's strobe edges stopped ngspice with
   'timestep too small'. Every bench that clocks the comparator puts 100 pF of decoupling on vdd, as the
   chip's own decoupling would. The datasheet states it as a condition of use.

Operating point lost at 0.97 V
   The sense bench with its supply fixed at 0.97 V at ss_cold found no operating point ('timestep too
   small' after gmin and source stepping). The cause was not traced. Runs at that supply ramp the supply
   from zero instead, as the calibration benches do, and the bench in CI runs at the corner's supply.
   The step bench met the same at the crossing ss_cold_low (``make crossings``). A 100 ns ramp from zero
   then stopped ngspice with 'timestep too small' on vdd at tt (extracted core) and at ss_cold
   (schematic), so the step bench's supply starts at 1.08 V wherever the corner's supply is lower and
   falls to it in 100 ns; at 1.08 V and above it is fixed, as before.

Measurement windows tied to the 90% crossing
   cal_low holds the supply below the 90% point through the search, so a Cref window counted from the
   crossing fell outside the capacitor's ramp, and a gm window counted from done took in the supply's last
   step. The calibration benches now measure Cref over a window set by the ramp itself and gm and idd over
   the last 0.6 us of the run, and stop with an error if that window starts before the reading of
   iout0 2 us after done has ended.


Supply bounce read as output error at done
   cal first read iout0 at the instant done crossed half the supply. The edge's own current through the
   bench's 1 Ohm source dips iout0 by 0.2 to 0.5% for under 1 ns, so ff_hot read -0.60% against the
   value 2 us later while the current a cycle later sat at +0.19% (cal at ff_hot, extracted core). The
   bench now takes the mean of iout0 over the clock cycle after done and over the cycle 2 us later, which
   also removes the clock ripple of about 0.1%. The point on the edge is still printed as
   iout_done_edge_pct, -0.29% to -0.34% in the sign-off corners.

Temperature ignored in a sourced script
   ``option temp`` inside a script read with ``source`` left the temperature unchanged, while the same
   line in the deck's own control block took effect, so the model's points at -40 C and 85 C first
   read the 25 C figures. The model's block deck sets the temperature in its own control block. The
   one-chip session first moved its control lines into a sourced script and met the same trap (its
   points at -40 C and 85 C read the 25 C figures, and 'option temp' at the script's start stopped
   the run with 'bad type given for option temp'), so its temperature points stay in the deck.

User functions with floor
   A ``define`` function built on ``floor`` returned 0 for every code bit, so every trim code read as
   code 0 on the meter. The decks write the bit expression out where it is used.

Strobing every cycle moved the held levels
   The first held-level deck strobed the latch in every cycle. Its kickback reaches the hold
   capacitors and, in the next phi1, vr and the sense node, and moved their difference by about
   0.8 mV at tt. The search strobes once a bit, so the deck now raises strobe_en for its last cycle
   only.

Pedestal read at the clock edge
   The vr side's hold pedestal was first taken against vr at the falling clock edge, where the hold
   capacitor's charging dips vr, and read -1.5 mV; the model's code then came out one LSB high. It
   was then taken against vr averaged over the cycle before the strobe, and read -0.8 mV.

Pedestal against the cycle's mean
   The model takes vr from the operating points, but the pedestal was read against vr's mean over the
   cycle before the strobe, which sits 0.19 mV under the operating point at code 32 and tt while the
   block switches. The model's held difference at code 32 came out 0.19 mV above the held-level
   run's own. The pedestal is now the held vr less vr's operating point at the start of the same run,
   so the model's held difference equals the run's at codes 16, 32 and 48. At codes 24 and 28 a run
   held 20 cycles at each code then agreed with the model within 0.04 mV (one-chip session at tt, by
   hand).

Nominal tables built from a sample's held levels
   To save a run, the mismatch bench first gave the mismatch-free table the sample's eta. eta is the
   held level over the copy's current, so it carries the sample's mismatch, and the mismatch-free
   code moved between samples (28 to 32 at tt). Each pass now runs its own held-level deck, 10
   cycles long, where the corner bench waits 20.

Shorting capacitors in a transient
   The first transistor trim search ran a transient per trial code with the replica's 1 F AC shorts
   in the deck, and ngspice stopped at the first time point. The search now runs on operating points,
   and its AC run is the only one that sees the shorts.

Figures cut by ngspice's messages
   The model bench first wrote ngspice's output and its messages into one log. A gmin-stepping note
   landed inside a printed line (``r_Note: ... bit2 = 332.99``), the bench found no r_bit2 and the
   planted-fault run at ff_hot stopped with an error instead of a figure. The bench now keeps the
   messages in a file of their own and reads figures from the output alone.

Operating point lost in the start-up threshold sweep
   The sweep for core_ok's lowest supply went down to 0.5 V, where the operating point failed with
   'timestep too small' at ss_cold in one run and passed in another. The sweep now stops at 0.6 V.

Operating point lost after a hot point
   The planted preamp load fault (tests/faults/preamp_load_length.patch) must fail the row model_gm. In
   CI of d6d2859 the model bench at ss_cold stopped instead: in its block run, the operating point at
   0.9 V and -40 C of the sweep for core_ok's lowest supply failed (gmin stepping, source stepping and
   the transient start all gave up, 'trouble with node vdd'), and the bench exited with an error, so no
   item went from pass to fail. The same deck found that point when the session had visited -40 C or
   25 C alone before the sweep, and lost it whenever an operating point at 85 C had been solved first,
   as the temperature points did. The block run now takes every point at the corner's own temperature
   first and the three temperature points last. With the fault the model bench at ss_cold then read
   model_gm -3.165% (code 16 against the transistors' 13), and without it -0.034, -0.035 and -0.030%
   at tt, ss_cold and ff_hot, as before.

Model judged against its own search
   The model bench compared the model with a static trim search on the transistors' operating points
   that used the model's own held-level factor and pedestal and an ideal comparator, so both landed on
   the same code and model_gm read -0.03%. Against the whole circuit's calibration the model stood
   +1.32%, +1.77% and +0.31% off at tt, ss_cold and ff_hot. The model bench now runs the whole circuit
   itself (benches/model/calibration.sp, cal's circuit with the clock stepped 250 cycles after the
   release and the run ended 190 cycles after the recalibration's request) and compares the model's
   gm after the power-up search and after the recalibration with the replica's gm at the circuit's
   codes, read on the same chip's operating points. The model bench's static search is gone. The planted preamp
   load fault now fails the row offset_mean, the mean of the offset bench's 30 samples, because a
   systematic offset moves the circuit and the model alike. With the fault two samples at tt read a
   mean of 4.61 mV (by hand), and without it the 30 samples of CI of e37c670 read 0.13 mV.

Held levels taken at one clock
   The model took eta and the pedestal at 50 MHz alone and used them for the recalibration at
   52.5 MHz. Against the whole circuit's recalibration at tt its held difference came out 0.1 to
   1.5 mV high at the trial codes (for example 1.40 mV against 0.04 mV at code 25), enough to move
   the code by 1 to 2 LSB. The held-level run now repeats codes 16, 32 and 48 at 52.5 MHz, and the
   model moves eta and the pedestal linearly with the clock between the two, as the track-and-hold's
   lag behind the rising node does. At code 25 the model then reads 0.44 mV.

One sample, several chips
   ngspice draws each device's mismatch in the order in which the netlist expands, and the model
   bench's decks placed their blocks in different orders (the sense deck put the clock buffer ahead
   of the core, the block deck had a second core for its trim meter, and the comparator deck began
   with its own bias diode). One model_mc sample thus balanced the held level of one draw against
   vr of another. Each sample's figures now come from one session on benches/model/chip.sp, which
   holds every block once. The trim string is metered on the chip's own core with its supply
   switched off, and the comparator's offset is read on the chip's own preamp and latch, biased by
   the core. The analyses switch by alter and by alterparam with reset, which expands the netlist
   again in the same order and keeps every draw. Each analysis starts by repeating the first
   operating point and stops with an error unless three device currents agree within 1e-4; they
   agree within 1e-5, against about 0.5% for a new draw.

First strobe after the operating point
   The one-chip offset search first started each transient at its operating point in phi2 and read
   the latch after its first strobe. On seed 1 at tt that read 0.508 mV where two strobes read
   0.586 mV, one step of the bisection apart. Each transient now starts in phi1, so the preamp is
   equalized at the operating point, and reads the strobe of the following phi2. It reads 0.664 mV
   there, one step on the other side, and takes half the time of two strobes. With the runs' largest
   time step raised from 50 ps to 0.2 ns, seed 4 at tt stopped with 'timestep too small' at
   13.56 ns, at its strobe, and the model_mc sample failed (CI of 9621962), so the runs keep 50 ps,
   with which the same seed reads 0.430 mV.

Loop counters lost in trim searches
   A ``let`` vector lives in the plot that was current when it was made, so a loop counter vanished at the
   first ``op`` inside the loop. The trim search keeps its counters and the code in ``set`` variables and
   loops with ``foreach``. The one-chip session's offset search met the same trap when its loop began
   in an operating point's plot, and its bisection lost its midpoint at the first transient. It now
   destroys every plot before the loop, so that the loop's vectors live in the constant plot.

Comparison read as output redirection
   ``let code = (b0 > half)`` in a control block was taken as a redirect to a file named ``half``, and the
   code figure came out empty. The cal bench compares with ``gt`` and ``lt``.

Replica loaded by its own bias network
   The first ugf bench set the replica's inputs at its output level through rppd resistors from the outputs.
   They loaded each output by 100 kOhm, so the gain read 2.6 and the unity-gain frequency 8.8 MHz instead of
   3.5 and 16 MHz. The trim-search benches now set the input sources to the output level found by a few
   operating points, which loads nothing. The cal bench keeps the resistive network, which carries no current
   at balance and so leaves the replica's gm alone.

Tight tolerances cost more than they gave
   With reltol = 1e-4 the sense bench took 2.4 times as long, and the held sense voltage moved by 0.02 mV.
   The project runs with gear integration at the default tolerances.

Whole-circuit runs held to small time steps
   A cal run spends about 70% of its CPU time in the PSP model and its libm calls, 11% in Sparse's LU
   factorization and under 0.1% in the SAR's co-simulation and the bridges (perf over the first 2 us of a
   run at tt). The time therefore follows the number of transistors times the Newton iterations. At
   919371c the run held 537 MOS devices: 205 in the extracted core, 126 of them trim switch fingers, 222
   in kit cells, 48 of them in the six strobe delay cells, and the rest in the analog blocks and the bench.

   ngspice lowers trtol from 7 to 1 for the whole circuit once a deck holds an XSPICE device, and the cal
   decks hold d_cosim and its bridges. Over the first 2 us, 18,396 time steps were accepted and 6,984
   rejected at trtol = 1, against 9,052 accepted at 7. A whole run at 7 takes 29,454 accepted steps, 7,766
   rejected ones and 153,520 iterations. That is about 140 steps a clock cycle during the search and 54
   after done, when only the clock buffer and the clock gate's input still switch.

   ``benches/cal_circuit.inc`` therefore sets ``xtrtol`` back to 7 and selects KLU for cal, cal_low and
   cal_late. The output mirrors and the replica's bleed devices are written as one device of many fingers
   each, with the junction areas of their separate units, which leaves 483 MOS devices. The copy mirror
   keeps its eleven units, because as one device it moved iout0 50 ns after done by 0.4%.

   The two cal runs below (tt, extracted core and the other blocks' schematics) were started together on
   a loaded machine. The CPU time is that of each ngspice process.

   =====================  ===========  ===========  =============
   Figure                 919371c      c55d48f      Change
   =====================  ===========  ===========  =============
   CPU time (s)           1489.0       527.6        x0.35
   code                   30           30
   code_margin            30           30
   code_time_us           3.46022      3.46021      -0.0003%
   gm_us                  101.808      101.812      +0.004%
   idd_ua                 29.7479      29.7016      -0.16%
   iout0_after_done_ua    9.50799      9.50365      -0.05%
   iout0_done_1us_ua      11.0921      11.0986      +0.06%
   gm_done_1us_us         101.992      101.996      +0.004%
   cref_pf                1.99872      1.99872      0
   gm_cref_pct            1.87345      1.87755      +0.004 points
   =====================  ===========  ===========  =============

   idd moves most, because the longer steps sample the clock buffer's supply current more coarsely. With
   xtrtol = 3 it read 29.723 uA, at 43% more time steps. The change of gm_cref_pct is 0.004% of gm. At
   ss_cold and ff_hot the final codes are those of 919371c, 14 and 51, and the other figures move by
   0.1% at most, except idd at ff_hot, which reads 33.764 against 33.86 uA (-0.28%).
   At tt, cal_low took 512 CPU seconds against 1258 and cal_late 577 against 1426 (each pair of decks
   run together), with the same codes and code times, idd 0.15% lower and the other figures within
   0.05%.

   The trim switches are the largest group left. With the core's 126 trim switch fingers merged into six
   devices in a copy of the extracted netlist, a run took 316 CPU seconds against 456 without the merge,
   both with KLU and xtrtol = 7 and started together.

   The trim path was then redrawn with 35 switch fingers (Few wide switch fingers in the resistance
   extraction). Two cal runs at tt were started together on 2026-12-26, one on 919371c and one on its
   circuit with these changes and the new drawing, but without the new end of the search, so that both
   decks read the same figures. The CPU time of each ngspice process, read from /proc once a second:

   =====================  ===========  ===========  =============
   Figure                 919371c      new          Change
   =====================  ===========  ===========  =============
   CPU time (s)           1163.9       380.3        x0.33
   code                   30           30
   code_time_us           3.46022      3.46024      +0.001%
   gm_us                  101.808      101.845      +0.036%
   idd_ua                 29.7479      29.7169      -0.10%
   iout0_after_done_ua    9.50799      9.50599      -0.02%
   iout0_done_1us_ua      11.0921      11.0989      +0.06%
   gm_done_1us_us         101.992      102.028      +0.035%
   cref_pf                1.99872      1.99872      0
   gm_cref_pct            1.87345      1.90967      +0.036 points
   =====================  ===========  ===========  =============

   The same circuit keeps code 14 at ss_cold and 51 at ff_hot. There, against 919371c, gm moves by
   +0.11% and +0.002%, idd by +0.12% and -0.27%, and iout0 1 us after done by +0.23% and +0.03%, so
   two figures outside tt move by more than 0.2%.

Solver options on the recalibration runs
   cal and cal_late step the clock and run a recalibration after their power-up figures. Every run
   below stopped with 'timestep too small' and a step of 1.25e-21 s (the least step, an eighth of
   ngspice's 1e-20 s) at one point of the recalibration, while the other corners of the same deck
   ran through:

   - a pulse source of period 1/(52.5 MHz) delayed to the step: at ff_hot, at its 21st edge
     (8.4000 us), under KLU with xtrtol = 7 and again under Sparse with xtrtol = 7;
   - the same source delayed by a further 84th of a period: at ff_hot, at the same edge (8.40024 us);
   - a source running from time zero, its first pulses cancelled by a third source: at ff_hot, at the
     same edge, under KLU with xtrtol = 7, with xtrtol = 7 and itl4 = 100, with xtrtol = 7 and
     rshunt = 1e12, and with trtol = 1 (no xtrtol), and again with hysteresis on the logic's input
     bridges;
   - a source whose period and edges are whole multiples of 2^-36 s, so that every edge time is exact
     in floating point: through at ff_hot and tt, stopped at ss_cold at 10.91 us, at the same place
     with hysteresis on the logic's input bridges, and 3 cycles later when the request came 3 cycles
     later;
   - a sine squared through tanh, a source with no breakpoints: stopped at every corner within 0.35 us
     of the step.

   With the period and edges in whole multiples of 2^-37 s every run of cal and cal_late went
   through, and the decks keep that grid and KLU with xtrtol = 7. The source now starts at the first
   multiple of its period after the step instead of running from time zero under a mask (Run time of
   the calibration decks with the recalibration); on that grid cal at ss_cold, tt and ff_hot, cal_late
   at tt and cal_low at the three corners ran through under KLU with xtrtol = 7, in signoff sim runs
   and again in CI of 806662c. The stop did not move with the
   solver, its tolerances or the bridges, and it moved with the recalibration's own timing, so it
   comes from the mixed-mode stepping at one event of the sequence, and which event trips it depends
   on the exact edge times. The cause inside ngspice was not found, so another clock, circuit or
   corner can trip it again. A run that stops fails its rows, because every figure after the stop
   is missing.

   cal_low at ss_cold did, in CI of 9621962, once the strobe had moved a cycle earlier. Its run
   stopped at 3.84 us, in the power-up search at 0.97 V, on the 50 MHz clock with 100 ps edges. With
   that clock on the same grid (19.9999995 ns, edges of 14 units) the run went through (signoff sim,
   by hand), and every calibration deck now takes it.

Run time of the calibration decks with the recalibration
   cal and cal_late now simulate about 16.3 us (power-up, 345 cycles, then the recalibration, 350
   cycles) against 8.2 us before. The four final runs of the first circuit with the recalibration
   (cal at ss_cold, tt and ff_hot and cal_late at tt, started together with four other cal runs on the
   8 cores) took 1211, 1220, 1242 and 1260 CPU seconds of their ngspice processes, read from ps every
   15 s. The earlier circuit's cal at tt took 380 CPU seconds in a pair started together in an earlier
   session. The two figures were not taken side by side, so their ratio also carries the load of the
   machine.

   CI of d6d2859 (the record of that landing) took 2849 s. Two local CI runs on clean clones, with the
   wall time of each run under the full load of the 8 cores summed over its corners and samples:

   =========  =====  ===========  ===========  ===========
   Bench      Runs   b3c8f56 (s)  806662c (s)  e37c670 (s)
   =========  =====  ===========  ===========  ===========
   cal        3      3892         4590         4213
   model_mc   20     2555         3662         3288
   cal_low    3      2073         2186         1813
   step       3      2078         1887         1529
   cal_late   1      1290         1514         1156
   offset     31     1342         1129         1110
   model      3      711          883          914
   sense      3      674          770          642
   others     26     515          515          496
   total      93     15130        17136        15161
   =========  =====  ===========  ===========  ===========

   others are flow, startup, supply, ugf, tempco, raw and sar. In the run of b3c8f56 the sakgm
   benches took 2238 s; cal_late, whose rows are the project's, started only at 946 s, because the
   runs start in the order of the rows and the locked rows come first, and it ended the bench stage
   at 2236 s. Its fault stage did not end in that session. The run of 806662c took 3270 s in all:
   2645 s of sakgm benches and 542 s of faults; that of e37c670 (806662c with the preamp tail's
   current read in the calibration decks) took 2702 s: 2222 s of benches, cal_late again starting
   last (1065 s) and ending the stage (2221 s), and 399 s of faults. model_mc, whose decks changed only
   in the order of their operating points, took 43% longer in the second run than in the first and
   offset, whose deck did not change, 16% less,
   so the machine's speed moved between runs by more than the changes below, and the columns do not
   compare those changes. model_mc's
   samples each repeat a mismatch-free pass of about half their time, because benches share no
   results.

   Two changes cut time without moving a figure:

   - The stepped clock's source for the recalibration (vclock_recal) starts at the first multiple of
     its own period after the step, in place of running from time zero with a second source
     cancelling its first pulses. A pulse source sets a solver breakpoint at each of its edges,
     masked or not, which the time-point counts below bear out. Over the first 2.5 us of cal at tt,
     the two decks side by side, the delayed source took 16,093 time points, 66,908
     iterations and 280.6 CPU s against 18,638, 72,162 and 322.5 (-13%). Its period, edges and start
     stay whole multiples of 2^-37 s. cal at ss_cold, tt and ff_hot, cal_late at tt and cal_low at
     the three corners all ran through with it and printed the figures of the earlier source (for
     example recal_held -0.112298, -0.298484 and -0.183891%, cal_late's -0.315856% and code change 0,
     cal_low's gm_cref +3.979, +4.214 and +3.898%).
   - The step bench uses KLU: 199.2 CPU s against 230.2 with Sparse over its first 1.5 us at tt (both
     with a 2 ns print step, the runs side by side), and held_err_lsb 0.271504, 0.340619 and 0.297503
     LSB at tt, ss_cold and ff_hot, as with Sparse.

   These runs were made with up to nine ngspice processes on the 8 cores, and their CPU times (cal
   1456 to about 1590 s, cal_low 715 to 776 s, step 657 to 687 s) are not comparable with the CI
   figures above, which were taken on another load. The cuts are worth about 13% of the calibration
   decks' power-up and 13% of the step bench, which is not enough to bring CI within 30 minutes: the
   runs of e37c670, with both cuts, sum to 15,161 s, 1,895 s on 8 cores for the benches alone. The
   costs that remain are the whole-circuit runs, at about 150 time points a clock cycle during the
   power-up search (cal at tt, first 2.5 us) and about four Newton iterations a time point over every
   MOS device (483 at c55d48f, more since the pass switches, dummies and synchroniser flip-flops were
   added; not counted again), and model_mc's mismatch-free pass.

   CI of bec1ab2, with the model bench's whole-circuit calibration and the one-chip sessions, ran its
   sakgm benches in 3732 s; the wall time of each run under the full load of the 8 cores, summed over
   corners and samples, was cal 4973 s, model 5803 s (about 1930 s a corner, most of it the whole
   circuit's 10 us), model_mc 4848 s (about 240 s a seed, both passes), cal_low 2192 s, step 1941 s,
   cal_late 1692 s, offset 1316 s, sense 776 s and the others 572 s, 24,112 s in all. cal_late, whose
   rows are the project's, started at 2039 s and ended the stage at 3730 s. CI of 9621962 before it
   stopped with two runs failed and is left out of these figures, because other simulations shared
   the machine with it.

Held output current read per clock cycle
   While the outputs are held through a recalibration, iout0 shows spikes of -84% and +57% for under
   0.3 ns at the edge where bias_hold rises (cal at tt), from displacement currents of the switch and
   its dummies, and smaller ones at other edges. Sampled every 1 ns the held current stays within
   -1.3% and +0.7% of its value before the request, and the mean over each clock cycle within -0.35%
   and +0.05%. cal therefore judges the largest deviation of a clock cycle's mean from the cycle before
   the request (recal_held_pct), and prints the raw extremes beside it (recal_held_peak_high_pct and
   recal_held_peak_low_pct), which no row judges.

Logic and co-simulation
-----------------------

vlnggen names and exit status
   vlnggen names the library after the first argument ending in ``.v``, so an ``.sv`` source gave
   ``verilated.so``, and it exits 0 when Verilator fails. The Makefile links the source in as
   ``build/sar/sakgm_sar.v``, deletes the old library first and treats a missing library as the failure.

Comparator timed by its measured decision
   The SDC gave cmp an input delay of 7.5 ns after the falling edge, from the strobe's start and
   the latch's measured 2.4 ns, where comparator_decide_low allows 4 ns. The strobe starts 5.19 ns
   after the fall at slow process, 0.97 V and 85 C (strobe bench), so with 4 ns cmp arrives at
   9.2 ns, past the 9 ns low phase, and the flow missed setup by 1.140 ns (slow) and 0.402 ns
   (fast). The latch holds its decision until its next strobe, so the SAR now raises strobe_en in
   the next to last cycle of each bit and still decides at the bit's last edge, and the SDC gives
   cmp a multicycle path of two periods. cmp's path then meets setup by 18.662 ns at the slow corner.
   The bits and done keep their lengths, because done_time has about 3 cycles of margin, so the core
   and the sense node get one cycle less before each strobe. The step bench's held error rose from
   0.27, 0.34 and 0.30 LSB to 0.32, 0.45 and 0.36 LSB at tt, ss_cold and ff_hot (schematic netlists
   but for the extracted core, by hand before CI), against the row's 0.5 LSB. Fewer delay cells in
   the strobe would have kept the settling, but would shorten the preamp's settling on the held
   inputs, which the offset and decision rows were set on.

Two-state start in Verilator
   Verilator starts every flip-flop at 0, and a rst_n held low from time zero gives no falling edge. A
   flip-flop that resets to 1 would have started at 0, which for clk_en closes the clock gate for good. The
   code is stored with bit 5 inverted and clk_en is the inverse of done, so the all-zero state is the reset
   state, and the library is built with ``--x-initial 0``.

Unknown test on a concatenation
   Icarus 13 returns 1 from ``$isunknown`` on any concatenation, so the reset test flagged every output. The
   testbench tests a named vector of the outputs instead.

Curve tests without matplotlib
   The curve script's tests import matplotlib, which ``make setup`` did not install, so CI stopped at
   the script tests. ``make setup`` now installs it with pytest.

Testbench hang on a stopped clock
   One case waited for a rising sc_en with no limit, so a broken reset hung the testbench. Every wait now
   counts cycles of the free-running reference clock and ends with a failure at its limit.

calibrate printed no figures
   ``make calibrate`` picked the code and gm out of the summary line that signoff prints for a run.
   Once cal printed the code bits' change times, signoff shortened that line ("and 12 more") before
   gm, so the target printed only the row lines on a clean clone. It now reads the figures from the
   run's own log, and fails when they are missing.
