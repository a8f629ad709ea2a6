sakgm datasheet
===============

sakgm is a bias generator for the CML and TIA stages of an optical receiver in IHP SG13G2. It sets
the gm of every device that it biases to fclk·Cref, which is 100 uS with a 50 MHz clock and its
2 pF MIM reference capacitor, so the stages keep a gm/C bandwidth that follows the clock and not
the resistor's spread. You release rst_n once the supply is up. The IP trims its beta-multiplier
resistor by a six-bit search in 164 clock cycles, lets the outputs settle for 74 more, raises done and
stops its own clock. The four outputs are valid at done and hold their current until the next reset
or recalibration. In an idle frame of the link you can ask for a new search with recal, and the
outputs keep their current while it runs.

Block diagram
-------------

::

    vdd ──┬─────────────┬──────────────┬────────────────┐
          │             │              │                │
    ┌─────┴──────┐ pbias│  ┌───────────┴──┐     ┌───────┴───────┐
    │ sakgm_core ├──────┼─►│  sakgm_scr   │     │ sakgm_outputs ├──► iout0..iout3
    │ beta mult. │      │  │ copy + Cref  │     └───────▲───────┘
    │ start-up   │      │  │ track/hold   │             │ bias_hold
    │ 6-bit trim │      │  └──────┬───────┘             │
    └──┬─────▲───┘      │   vsc_h │ vr_h                │
     vr│     │code[5:0] │  ┌──────▼───────┐   ┌──────────────┐
       └─────┼──────────┴─►│ sakgm_preamp ├──►│ sakgm_latch  ├── cmp
             │             └──────────────┘   └──────▲───────┘    │
             │                                 strobe│            │
          ┌──┴────────────────────────────────────────┴───────────▼──┐
  clk ───►│ sakgm_sar: settle count, SAR, enables, clock gate         │◄── rst_n
          └───────────────────────────────────────────────────────────┘◄── recal

The core sets gm = (gm·R)/R with a 6-bit trim of R. The switched-capacitor block (sakgm_scr)
carries a copy of the branch current, 11 units against the core's 12, into Cref switched at fclk,
and holds its level and vr on matched track-and-hold switches at the end of phi1. The preamp and
the StrongARM latch compare the held levels late in phi2. The SAR logic runs from clk through a kit
clock gate, which done closes. Two kit flip-flops on the free-running clock synchronise recal and
open the gate again.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, -40 to 85 C, with at least 100 pF of on-chip decoupling on vdd
   * - clk
     - input
     - 50 MHz reference clock, 45 to 55% duty
   * - rst_n
     - input
     - power-on reset, active low (see Reset)
   * - recal
     - input
     - recalibration request, a level asynchronous to clk (see Recalibration)
   * - iout0 to iout3
     - output
     - PMOS current sources, one branch current each, compliance 0 to vdd - 0.25 V
   * - code[5:0]
     - output
     - trim code, for test
   * - done
     - output
     - high once the code is final and the outputs are valid, low through a recalibration

Reset
-----

The code is final 164 clock cycles after rst_n rises: two to synchronise the reset, two to
synchronise the core's start-up sense, 52 with that sense high, and 108 for the six bits. done
follows 74 cycles later. These are the RTL's counts; the SAR bench checks the 238 cycles from the
release to done. You must release rst_n within this window:

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Limit
     - Value
   * - earliest release
     - vdd above 0.97 V, whatever its final value
   * - latest release
     - 1.5 us after vdd crosses 90% of its final value

A power-on reset whose threshold lies between 0.97 and 0.985 V meets both limits on every ramp of
up to 100 us, whatever the final supply, because on the slowest ramp to 1.08 V the supply is still
under 0.988 V 1.5 us after its 90% point. Released at the latest, the code is final 4.76 us after
the 90% crossing (cal_late at tt). Released at 0.97 V, the search may run well below the final
supply, and the held code then carries the supply sensitivity of gm from 0.97 V to the final
supply (cal_low, at every corner).

Calibration sequence
--------------------

After reset the IP waits until the core's start-up sense has been high for 52 cycles. If the sense
falls, the wait starts again. The SAR then decides the six bits MSB first from code 32, by comparing
the drop across the trim resistor with the drop that the copy current makes across the
switched-capacitor resistor. The bits last 16, 24, 20, 16, 16 and 16 cycles, because the core must
settle the 16 and 8 LSB steps of the first two decisions to half an LSB before the next strobe.
Each strobe comes in the last cycle but one of its bit, and the latch holds the decision through
the last cycle, at whose end the SAR takes it.
While the bits are decided (bias_hold high), the four outputs are switched off pbias and hold the
current of code 32 on their own gates, so the core settles against the other 38 of the 86 units on
pbias (44% of the gate load).

The code is final at the LSB's decision. In the same cycle the SAR turns off the comparator, the
switched-capacitor clock and the copy branch. The gates of the copy and of the preamp's tail leave
pbias and are pulled to vdd, so neither draws current after calibration. One cycle later the output
gates rejoin pbias, and the outputs move to the calibrated current, by up to 60% of it at the trim's
ends. done rises 74 cycles (1.48 us) after the last decision, when iout0 is within 0.5% of its final
value with two of the core's time constants to spare at the trim's ends, and the SAR then closes
the clock gate of its own flip-flops. The outputs are valid at done. After done only the clock's
input buffer, the clock gate's clock input and the two flip-flops of the recal synchroniser still
toggle, because the synchroniser must see a request while the SAR's own clock is stopped.

gm follows Cref. The kit's MIM corners move Cref by +10% (slow, cold) and -10% (fast, hot), and
the calibrated gm moves with it, so the goals of 7% against the typical gm at those corners are not
met (design notes, Calibrated gm at ss_cold and ff_hot against the typical). The replica stage's
unity-gain frequency, whose load is also a MIM capacitor, follows the clock and not Cref.

Recalibration
-------------

Temperature moves gm by up to 3.4% and the supply by up to 1.2% at the sign-off corners, with the
code held (tempco and supply benches, Extracted column under Electrical characteristics;
``make crossings`` runs neither), and a new clock frequency moves the target itself. You can
therefore ask for a new search in any idle frame of the link by raising recal. The outputs keep the
last calibrated current on their own gates while the core searches, and take the new current once,
after the search, in the same steps as at power-up.

You must keep to these rules:

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Rule
     - Value
   * - Idle frame from the rising edge of recal
     - at least 234 clock cycles (4.68 us at 50 MHz)
   * - recal high
     - at least 3 clock cycles
   * - Next request
     - recal low, then high again, after done has risen
   * - Clock
     - running, at a steady frequency, until done rises

A rising edge of recal while done is high starts one recalibration, in cycles of clk:

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Cycle
     - Event
   * - 0
     - recal rises. Two flip-flops on the free-running clock synchronise it and open the SAR's clock gate
   * - 2 to 3
     - bias_hold rises and done falls
   * - 3 to 4
     - the comparator, the switched-capacitor clock and the copy turn on, and the code steps to 32
   * - 51 to 52
     - the six bits are decided as at power-up, the first strobe 15 cycles later
   * - 159 to 160
     - last decision, the comparison branches turn off
   * - 160 to 161
     - the output gates rejoin pbias
   * - 233 to 234
     - done rises and the clock gate closes

The turn-on of the copy kicks pbias by about 65 mV with the outputs held, which the 48-cycle wait
before the first bit lets the core settle. A rising edge during a search is ignored, and recal held
high starts one recalibration only. rst_n restarts the power-up sequence at any time, with the outputs
following the core. If the core's start-up sense falls during a recalibration, before the output gates
rejoin, the IP restarts the power-up sequence with the outputs held until that search ends. A clock
that stops during a recalibration leaves the outputs held on their gates, where leakage slowly moves
them, so the clock must run until done rises.

cal checks a recalibration at every corner after its power-up figures, with the clock stepped from
50 to 52.5 MHz (52.4977 MHz in the bench, whose stepped clock has its edges on a grid of 2^-37 s),
and cal_late checks one at tt with the clock unchanged. The figures are in the table under
Electrical characteristics and the curve under Curves.

Electrical characteristics
--------------------------

Each cell gives the minimum, typical and maximum over the corners tt (1.2 V, 25 C), ss_cold
(1.08 V, -40 C, resistor and MIM corners wcs) and ff_hot (1.32 V, 85 C, bcs), the typical value
being tt's; a single value is at the corner that the parameter names. The views and their runs:

- Extracted: ``.ci/run`` on a clean clone of commit bec1ab2 on 2026-12-27, that is ``signoff run
  signoff/sakgm_core.toml`` and ``signoff run signoff/sakgm.toml``, with the core from its extracted
  netlist (wiring capacitance, no wire resistance) and every other block from its SPICE netlist with
  junction areas and estimated wire loads. The core extracted with wire resistance is the run of
  ``make trim-rc`` on commit 2c2efce (raw only); the core has not changed since.
- Schematic: ``signoff sim signoff/sakgm.toml cal cal_low cal_late raw startup supply ugf tempco
  step --schematic --samples 0`` and ``signoff sim signoff/sakgm_core.toml core_startup --schematic
  --samples 0`` of 2026-12-26 on commit d5cf942, with every block from its SPICE netlist. That
  commit strobes the comparator in the last cycle of each bit and runs the power-up clock with
  100 ps edges, so this column is not yet rerun for the strobe one cycle earlier (which moved the
  step row from 0.27 / 0.27 / 0.34 to 0.32 / 0.32 / 0.45 LSB extracted) or for the clock on the
  2^-37 s grid. The offset and sense benches hold no core, so their figures, from the extracted
  run, stand in this column.
- Model: the model bench and the mismatch bench in the extracted run, the model calibrated by the
  RTL in Icarus with the table that the bench wrote at that corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 18 18 18

   * - Parameter (bench)
     - Limit
     - Schematic
     - Extracted
     - Model
   * - Replica gm after calibration (cal; model: model)
     - 90 to 110 uS at tt
     - 93.0 / 103.1 / 114.0 uS
     - 92.2 / 102.3 / 113.0 uS
     - 92.9 / 103.2 / 114.2 uS
   * - gm against fclk·Cref of that corner (cal; model: model)
     - within 7%
     - 3.1 / 3.1 / 3.8 %
     - 2.3 / 2.3 / 2.9 %
     - 3.2 / 3.3 / 3.9 %
   * - Final code (cal; model: model)
     - at least 1 LSB from either end
     - 14 / 30 / 51
     - 14 / 30 / 51
     - 13 / 29 / 50
   * - Code final after the 90% crossing, at the last decision (cal)
     - at most 5 us
     - 3.46 / 3.46 / 3.46 us
     - 3.46 / 3.46 / 3.46 us
     - —
   * - Code final with the latest release (cal_late, tt)
     - at most 5 us
     - 4.76 us
     - 4.76 us
     - —
   * - done after the 90% crossing (cal)
     - at most 5 us
     - 4.94 / 4.94 / 4.94 us
     - 4.94 / 4.94 / 4.94 us
     - —
   * - done with the latest release (cal_late, tt)
     - reported
     - 6.24 us
     - 6.24 us
     - —
   * - Supply current after calibration, outputs excluded (cal)
     - at most 50 uA at tt
     - 27.2 / 32.2 / 36.6 uA
     - 26.9 / 31.9 / 36.2 uA
     - —
   * - Copy branch's current after calibration, before and after the recalibration (cal)
     - at most 0.05 uA
     - 0.27, 0.32 and 0.0072 nA at ss_cold, tt and ff_hot after power-up; 0.27, 0.32 and 0.0063 nA after the recalibration
     - 0.27, 0.32 and 0.0077 nA at ss_cold, tt and ff_hot after power-up; 0.27, 0.32 and 0.0067 nA after the recalibration
     - —
   * - Preamp tail's current after calibration, before and after the recalibration (cal)
     - at most 0.05 uA
     - 0.05 pA, 41 pA and 3.4 nA at ss_cold, tt and ff_hot, the same after the recalibration
     - 0.05 pA, 41 pA and 3.4 nA at ss_cold, tt and ff_hot, the same after the recalibration
     - —
   * - gm against fclk·Cref, search at 0.97 V (cal_low)
     - within 7%
     - 4.7 / 5.0 / 5.0 %
     - 3.3 / 3.3 / 4.0 %
     - —
   * - iout0 at done against its value 2 us later, mean over one clock cycle (cal)
     - within 0.5%
     - -0.012 / -0.003 / 0.017 %
     - -0.016 / -0.006 / 0.016 %
     - —
   * - Replica tail Vds - Vdsat after done (cal)
     - reported
     - 272 / 353 / 439 mV
     - 276 / 356 / 443 mV
     - —
   * - Recalibration, request to done, clock 5% faster (cal)
     - at most 5 us
     - 4.44 / 4.44 / 4.44 us
     - 4.44 / 4.44 / 4.44 us
     - —
   * - Recalibration, iout0 held, largest clock-cycle mean against the cycle before (cal)
     - within 0.5%
     - -0.30 / -0.30 / -0.11 %
     - -0.30 / -0.30 / -0.11 %
     - —
   * - Recalibration at unchanged conditions, iout0 held (cal_late, tt)
     - within 0.5%
     - -0.32 %
     - -0.31 %
     - —
   * - Recalibration, iout0 at done against 2 us later (cal)
     - within 0.5%
     - -0.007 / -0.007 / -0.001 %
     - -0.005 / -0.003 / -0.001 %
     - —
   * - Recalibration, gm against the new fclk·Cref (cal)
     - within 7%
     - 2.9 / 3.8 / 4.4 %
     - 2.1 / 2.1 / 3.5 %
     - —
   * - Recalibration, final code and its change (cal)
     - reported
     - ss_cold, tt, ff_hot: 9 (-5), 24 (-6), 45 (-6)
     - ss_cold, tt, ff_hot: 9 (-5), 25 (-5), 45 (-6)
     - —
   * - Recalibration at unchanged conditions, code change (cal_late, tt)
     - within 1 LSB
     - 0 LSB
     - 0 LSB
     - —
   * - Supply current after the recalibration at 52.5 MHz, outputs excluded (cal)
     - reported
     - 29.7 / 35.2 / 39.4 uA
     - 29.3 / 34.4 / 39.0 uA
     - —
   * - Replica gm before calibration, code 32 (raw)
     - reported
     - 95.9 / 101.2 / 108.1 uS
     - 94.9 / 100.4 / 107.4 uS
     - —
   * - R step at the 31 to 32 carry (raw)
     - 0.5 to 1.5 LSB
     - 1.04 / 1.07 / 1.34 LSB
     - 1.04 / 1.07 / 1.34 LSB
     - —
   * - R step at the 31 to 32 carry, core extracted with wire resistance (raw, ``make trim-rc``)
     - 0.5 to 1.5 LSB
     - —
     - 1.05 / 1.09 / 1.37 LSB
     - —
   * - Whole circuit at 95% after the 90% crossing, worst of 10 ns, 1 us and 100 us ramps (startup)
     - at most 1 us
     - 0.35 / 0.37 / 0.57 us
     - 0.37 / 0.39 / 0.55 us
     - —
   * - Core alone at 95%, worst ramp (core_startup)
     - at most 1 us
     - 0.40 / 0.40 / 0.56 us
     - 0.43 / 0.43 / 0.54 us
     - —
   * - Replica unity-gain frequency (ugf)
     - within 10% of tt
     - 14.22 / 14.56 / 14.86 MHz
     - 14.09 / 14.43 / 14.72 MHz
     - —
   * - Replica gain (ugf)
     - at least 3
     - 3.14 / 4.04 / 4.92
     - 3.11 / 4.00 / 4.88
     - —
   * - Replica tail Vds - Vdsat (ugf)
     - at least 0
     - 280 / 361 / 445 mV
     - 284 / 364 / 449 mV
     - —
   * - Replica tail Vds - Vdsat at 1.08 V, 85 C (ugf)
     - at least 0
     - 20 / 129 / 232 mV
     - 23 / 133 / 236 mV
     - —
   * - Replica gm against fclk·Cref at 1.08 V, 85 C (ugf)
     - within 7%
     - -2.2 / -0.4 / 1.2 %
     - -2.6 / -1.1 / 0.3 %
     - —
   * - gm change over 1.08 to 1.32 V, code held (supply; model: model)
     - at most 4%
     - 0.80 / 0.92 / 1.19 %
     - 0.85 / 0.93 / 1.20 %
     - 0.89 / 0.93 / 1.06 %
   * - gm drift over -40 to 85 C, code held (tempco; model: model)
     - at most 6% (stretch)
     - 3.25 / 3.36 / 3.52 %
     - 3.15 / 3.23 / 3.33 %
     - 3.15 / 3.23 / 3.34 %
   * - Comparator offset, sigma over 30 samples at tt (offset, no core in the bench)
     - at most 1.5 mV
     - 0.794 mV
     - —
     - —
   * - Comparator decision at 1 mV on the latch, ss_cold at 0.97 V (offset)
     - at most 4 ns
     - 2.50 ns
     - —
     - —
   * - Held sense error after an MSB step (sense, no core in the bench)
     - at most 0.25 LSB
     - 0.003 / 0.004 / 0.004 LSB
     - —
     - —
   * - Held comparator input after the first code steps (step)
     - at most 0.5 LSB
     - 0.26 / 0.26 / 0.33 LSB
     - 0.32 / 0.32 / 0.45 LSB
     - —
   * - Calibrated gm against its mismatch-free value, 20 seeds at tt (model_mc)
     - within 7%
     - —
     - —
     - -2.03 / -0.07 / 1.70 %
   * - Model's calibrated gm against the whole circuit's at the same corner (model)
     - within 2%
     - —
     - —
     - +0.49 / +0.89 / +1.05 %
   * - Model's gm after the recalibration against the whole circuit's (model)
     - within 2%
     - —
     - —
     - -0.03 / +0.92 / +0.92 %

The supply current is simulated with the search logic's flip-flops in Verilator, so it leaves out
their leakage after done, 49.1 nW at the typical Liberty corner (flow), about 0.05 uA. It includes
the clock's input buffer, the clock gate's clock input and the two flip-flops of the recal
synchroniser, which keep toggling after done, and the leakage of the copy and of the preamp's tail,
which the copy_ua and preamp_ua rows show separately. After the recalibration at 52.5 MHz the
supply current is higher, because the faster clock costs more and the new code sets a larger branch
current. The outputs are valid at done. The
point reading at done's own edge is 0.1 to 0.2% low, for under 1 ns, because done's edge draws its
charge through the bench's 1 Ohm supply, so the row reads the mean over the clock cycle after done.

While the outputs are held through a recalibration, iout0 drifts because the 48 output units' gate
tunnelling charges the held gates, most at ff_hot, where an off NMOS on the held gates offsets most
of it (design notes, Held gates drooping at ff_hot). The bias_hold edge itself moves iout0 for under
0.3 ns, so recal_held_pct is the largest deviation of a clock cycle's mean (curve under Curves).

Logic
-----

The logic (rtl/sakgm_sar.sv) is the top module sakgm_sar with two parts: sakgm_sync, two flip-flops
on the free-running clock clk_free that synchronise recal, and sakgm_search, the settle count, the
search, the enables and the clock gate's enable, on the gated clock. The whole-circuit benches run
sakgm_search in Verilator through d_cosim and build the synchroniser from two of the kit's
sg13g2_dfrbp_1 flip-flops, so that their clock power is in the supply current. sakgm_sar goes
through the kit's stock OpenROAD flow for sg13g2_stdcell by ``flow/run_flow.sh`` (``make flow``),
on the platform's own routing tracks and global routing adjustment, with the kit's Liberty
(revision 0.1.4, where the platform holds 0.1.3), and with the constraints in
``flow/sakgm_sar.sdc``: a 50 MHz clock with its low phase taken at 9 ns, the short end of the duty
range, the same period on clk_free, and a 5% derate on cells and nets. The latch fires late in
phi2 of the strobe cycle and holds cmp until the next bit's strobe, and the SAR samples cmp at the
rising edge that ends the following cycle. cmp is therefore constrained from the falling edge with
an input delay of 2 to 9.2 ns and a multicycle path, which moves its setup check one period on, to
29 ns after the fall, and keeps its hold check on the rising edge before the fall. The maximum is
the strobe's start at slow process and 0.97 V, 5.19 ns after the falling edge at 85 C (strobe
bench), plus the 4 ns that comparator_decide_low allows. rst_n, core_ok and recal enter two-stage
synchronisers and carry a one-period bound and no hold check. Each corner is reported with only its own Liberty loaded. The
kit has no Liberty below 1.08 V, so the slow corner's cell delays and checks take a further factor
of 1.46 for a search at 0.97 V. That is the ratio of the strobe bench's phase path of seven kit
gates at slow process, 0.97 V and -40 C to its delay at the slow Liberty's 1.08 V and 125 C.

The routed GDS goes through the platform's KLayout DRC deck (sg13g2_minimal), and the violation
figure counts its violations with the router's and the antenna check's. The deck's global density
and fill rules flag 15 more over the bare block. The chip meets those after its own fill, so they
are printed apart as klayout_density_violations. The flow's ``make lvs`` fails as installed and is
not called.

With the comparator row's 4 ns the cmp path, through five gates to code_stored[4], is required at
40.120 ns at the slow corner, one period later than as a half-cycle path, and meets setup by
18.662 ns there and by 19.548 ns at the fast corner. The worst setup path at both corners is now
clk_en's to the clock gate.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure (flow, ``signoff sim signoff/sakgm.toml flow --corner tt`` on commit 70280dd)
     - Value
   * - Router DRC, antenna and KLayout DRC violations
     - 0
   * - KLayout density and fill rules over the bare block, printed apart
     - 15
   * - Setup slack, slow corner (1.08 V, 125 C), cells derated to 0.97 V
     - 7.109 ns
   * - Hold slack, slow corner
     - 0.212 ns
   * - Setup slack, fast corner (1.32 V, -40 C), 5% derate
     - 9.520 ns
   * - Hold slack, fast corner
     - 0.116 ns
   * - Standard-cell area, fill left out
     - 4276.5 um2
   * - Leakage at the typical corner (1.2 V, 25 C)
     - 48.9 nW

The SAR's self-checking bench ``tb/sakgm_sar_tb.sv`` runs on the model (sar_bench, ``tb/run_sar.sh``)
or with a comparator stand-in (``make test-rtl``). On the model it sweeps the target
code over 0 to 63 at both supply and temperature ends, applies comparator offsets of either sign,
drops the start-up sense in the wait and in the search, and releases and repeats reset; it ends
with 0 failures in 23,677 checks, with the recalibration cases among them (a request during a search,
recal held high, rst_n and core_ok falling during a recalibration, requests at the trim's ends and
clock steps of 5% before a request). With the stand-in, whose decision lands after the rising edge
that follows its strobe, it ends with 0 failures in 1,851 checks. The reset test (sar_reset) powers
up with every state flop of the RTL and every input at X, then drives each input to X and back in
five phases of a calibration, and finds 0 unknown outputs after reset in 1,271 checks.

The logic's leakage after calibration is the routed SAR's total at the typical Liberty corner, an
average over the cells' states, not a simulation of the state it holds after done.

Model
-----

``model/sakgm_model.sv`` is a real-number SystemVerilog model of the analog blocks that drives the
RTL itself, so the model calibrates by the real search. It reads a table of 67 figures
(``+model_params=FILE``) and computes:

- R(code) = r_base plus the set bits' segments, each measured alone on the trim string;
- gm = (gm·R)(code)/R(code), with gm·R of the replica pair, the branch current and the copy ratio
  each interpolated through codes 0, 32 and 63;
- the held sense level eta·k·I·T/Cref, with T the measured clock period, reached from the last
  level by Ch/(Ch + Cref) of the error each cycle, and vr plus ped_r, the held vr less vr's
  operating point, with eta and ped_r each interpolated through codes 16, 32 and 48 and moved
  linearly with the clock between 50 and 52.5 MHz;
- the comparator's decision, 2 ns after the falling edge of a strobe cycle, against its offset;
- each figure's drift over supply and temperature, through the code-32 figures at 1.08, 1.2 and
  1.32 V and at -40, 25 and 85 C;
- core_ok, which rises startup_ns after the supply reaches vdd_core_ok.

eta is the held level over k·I·T/Cref, the copy's current times T/Cref, measured on the
switched-capacitor block with the core at codes 16, 32 and 48, at 50 and 52.5 MHz, and the strobe
in the 20th cycle from the operating point. It carries the track-and-hold's lag behind the sense
node's rise in phi1 and the sense side's pedestal, and ped_r carries the vr side's pedestal and
vr's own dip while the block switches.

The model bench (``model``, ``make model``) runs at each corner through the sign-off's netlist and
header. It first runs the whole circuit's power-up search and its recalibration after a 5% clock
step (``benches/model/calibration.sp``, the circuit of cal with the clock stepped 250 cycles after
the release), then simulates every block of one chip in one ngspice session
(``benches/model/chip.sp``), writes the table and calibrates the model in Icarus. It compares the
model's gm after each search with the replica's gm at the whole circuit's code, read on the same
chip's operating points (rows model_gm and model_gm_recal). The mismatch bench (``model_mc``,
``make model-mismatch``) runs the one-chip session with each seed's mismatch and again without
it, and calibrates the model with both tables. To save time it takes the held levels at code 32
alone, at 50 MHz and 10 cycles from the operating point, with eta and the pedestal flat over code
and clock, and the drifts over supply and temperature flat, since it calibrates near code 32 at
tt's own supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15

   * - Figure (model bench, extracted core, sign-off run named under Electrical characteristics)
     - tt
     - ss_cold
     - ff_hot
   * - Model's final code and gm
     - 29, 103.18 uS
     - 13, 114.21 uS
     - 50, 92.87 uS
   * - Whole circuit's code, and the replica's gm there
     - 30, 102.28 uS
     - 14, 113.03 uS
     - 51, 92.42 uS
   * - model_gm, model against the whole circuit
     - +0.89%
     - +1.05%
     - +0.49%
   * - Model's code and gm after the recalibration at 52.5 MHz
     - 24, 108.11 uS
     - 9, 119.39 uS
     - 44, 97.22 uS
   * - Whole circuit's code and the replica's gm there
     - 25, 107.12 uS
     - 9, 119.42 uS
     - 45, 96.66 uS
   * - model_gm_recal, model against the whole circuit
     - +0.92%
     - -0.03%
     - +0.59%
   * - eta at codes 16, 32 and 48, 50 MHz
     - 0.957, 0.966, 0.972
     - 0.964, 0.974, 0.979
     - 0.952, 0.958, 0.966

The model lands 1 LSB below the whole circuit after the power-up search at every corner, and after
the recalibration at tt and ff_hot. One LSB moves gm by about 0.5 to 1%. The bench prints the held
difference vr_h - vsc_h at each of the whole circuit's twelve strobes beside the model's at the
same code (``model_strobes.txt`` in its run folder). At the last two strobes of each search the
circuit's difference sits 0.05 to 1.65 mV below the model's, while runs held 20 cycles at codes 24
and 28 agree with the model within 0.04 mV (tt, by hand), so the residue comes from the search's
history, the codes before and the settling after each step, which the model leaves out. The
model's comparator offset, read on the chip's own preamp and latch biased by its core, is within the
offset search's 78 uV step at every corner.

Spread over mismatch
--------------------

Before calibration, ``make mismatch`` runs the raw bench at tt with code 32 held over 20 fixed
mismatch seeds, on the extracted core with every other block from its schematic (run of
2026-12-26 on the redrawn trim path, outside CI):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, code 32
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Replica gm, uncalibrated
     - 99.90 uS
     - 0.79 uS (0.79%)
     - 98.47 uS
     - 101.80 uS
   * - Core M1 gm·R
     - 0.918
     - 0.0134
     - 0.893
     - 0.948
   * - Replica gm·R
     - 0.946
     - 0.0082
     - 0.932
     - 0.966
   * - Branch current
     - 10.36 uA
     - 0.13 uA
     - 10.14 uA
     - 10.61 uA
   * - R step at the 31 to 32 carry
     - 1.09 LSB
     - 0.13 LSB
     - 0.88 LSB
     - 1.36 LSB

The process corners move the uncalibrated gm far more than mismatch does (raw at code 32 under
Electrical characteristics). Calibration trims out the resistor's share of either. What it cannot
see, the copy mirror's ratio, the replica against the core and the comparator's offset, stays in
the calibrated gm.

After calibration, the mismatch bench (model_mc, in the sign-off run named under Electrical
characteristics) calibrates the model with each of 20 fixed seeds' block figures, all from one chip
in one session (core pair, mirrors, copy, comparator, track-and-hold), and again without mismatch.
The calibrated gm deviates from its mismatch-free value (103.185 uS, code 29) by -2.03% to +1.70%,
mean -0.07% and sample standard deviation 1.13%, against the specification's 7%. Before the block
figures came from one chip, the same bench read -3.72% to +1.92% and 1.66% (CI of e37c670), because
one sample mixed the draws of several decks. The comparator's offset, read on each chip's own
preamp and latch biased by its core, has a sample standard deviation of 0.96 mV over the same seeds,
the copy's ratio 0.33% and the replica's gm·R 0.70%. One millivolt of offset moves the code by
about one LSB (0.9% of gm), so the offset and the code's quantization make most of the spread; the
samples land on codes 28 to 30.

Curves
------

The curves are drawn by ``doc/plot_curves.py`` (``make plots``) from the run folders of the
extracted sign-off run named under Electrical characteristics. The benches simulate the extracted core (capacitance only) and every other block from its
schematic; gm against code is the model's, with the transistor points of the model bench's block
runs.

.. image:: gm_code.png

.. image:: gm_supply.png

.. image:: gm_temperature.png

.. image:: core_startup.png

.. image:: ugf_corners.png

.. image:: gm_mismatch.png

iout0 through the recalibration at tt, from the cal run named under Electrical characteristics
(``make plots`` draws it from the sign-off run's cal trace):

.. image:: recal_iout0.png

The drawn core, from ``layout/draw_png.py`` (``make layout-png``):

.. image:: sakgm_core_layout.png
