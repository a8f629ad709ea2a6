sakgm datasheet
===============

sakgm is a bias generator for the CML and TIA stages of an optical receiver in IHP SG13G2. It sets
the gm of every device that it biases to fclk·Cref, which is 100 uS with a 50 MHz clock and its
2 pF MIM reference capacitor, so the stages keep a gm/C bandwidth that follows the clock and not
the resistor's spread. You release rst_n once the supply is up. The IP trims its beta-multiplier
resistor by a six-bit search in 162 clock cycles, raises done and stops its own clock. The four
outputs then hold their current until the next reset.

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
          └───────────────────────────────────────────────────────────┘

The core sets gm = (gm·R)/R with a 6-bit trim of R. The switched-capacitor block (sakgm_scr)
carries a copy of the branch current, 11 units against the core's 12, into Cref switched at fclk,
and holds its level and vr on matched track-and-hold switches at the end of phi1. The preamp and
the StrongARM latch compare the held levels late in phi2. The SAR logic runs from clk through a kit
clock gate, which done closes.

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
   * - iout0 to iout3
     - output
     - PMOS current sources, one branch current each, compliance 0 to vdd - 0.25 V
   * - code[5:0]
     - output
     - trim code, for test
   * - done
     - output
     - high once the code is final

Reset
-----

The search takes 162 clock cycles after rst_n rises: two to synchronise the reset, 52 with the
core's start-up sense high, and 108 for the six bits. You must release rst_n within this window:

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
After the LSB it raises done, turns off the copy branch, the comparator and the switched-capacitor
clock, and closes the clock gate of its own flip-flops.

While the bits are decided (bias_hold high), the four outputs are switched off pbias and hold the
current of code 32 on their own gates, so the core settles against a third of its gate load. They
take the calibrated current when done rises and need about 1 us after done to settle: wait at least
1 us after done before you rely on the bias to within 1% (figures under Electrical
characteristics).

gm follows Cref. The kit's MIM corners move Cref by +10% (slow, cold) and -10% (fast, hot), and
the calibrated gm moves with it, so the goals of 7% against the typical gm at those corners are not
met (design notes, Calibrated gm at ss_cold and ff_hot against the typical). The replica stage's
unity-gain frequency, whose load is also a MIM capacitor, follows the clock and not Cref.

Electrical characteristics
--------------------------

@TABLE@

Logic
-----

The SAR (rtl/sakgm_sar.sv) goes through the kit's stock OpenROAD flow for sg13g2_stdcell by
``flow/run_flow.sh`` (``make flow``), with the constraints in ``flow/sakgm_sar.sdc``: a 50 MHz
clock with its low phase taken at 9 ns, the short end of the duty range, and a 5% derate on cells
and nets. cmp comes from the latch late in phi2 and is sampled at the next rising edge, so it is
constrained as a half-cycle path from the falling edge, with an input delay of 2 to 7.5 ns. rst_n
and core_ok enter two-stage synchronisers and carry a one-period bound and no hold check. Each
corner is reported with only its own Liberty loaded. The flow's ``make lvs`` fails as installed and
is not called.

@LOGIC@

The logic's leakage after calibration is the routed SAR's total at the typical Liberty corner, an
average over the cells' states, not a simulation of the state it holds after done.

Model
-----

``model/sakgm_model.sv`` is a real-number SystemVerilog model of the analog blocks that drives the
RTL itself, so the model calibrates by the real search. It reads a table of 55 figures
(``+model_params=FILE``) and computes:

- R(code) = r_base plus the set bits' segments, each measured alone on the trim string;
- gm = (gm·R)(code)/R(code), with gm·R of the replica pair, the branch current and the copy ratio
  each interpolated through codes 0, 32 and 63;
- the held sense level eta·k·I·T/Cref, with T the measured clock period, reached from the last
  level by Ch/(Ch + Cref) of the error each cycle, and vr plus the vr side's hold pedestal;
- the comparator's decision, 2 ns after the falling edge of a strobe cycle, against its offset;
- each figure's drift over supply and temperature, through the code-32 figures at 1.08, 1.2 and
  1.32 V and at -40, 25 and 85 C;
- core_ok, which rises startup_ns after the supply reaches vdd_core_ok.

eta is the held level over I·T/Cref, measured on the switched-capacitor block with the core at code
32 and the strobe in its 20th cycle; it carries the track-and-hold's lag behind the sense node's
rise in phi1 and the sense side's pedestal. The model bench (``model``, ``make model``) simulates the
blocks at each corner through the sign-off's netlist and header, writes the table, calibrates the
model in Icarus, and runs a static trim search on the transistors' operating points with the same
held-level figures and an ideal comparator. The mismatch bench (``model_mc``, ``make
model-mismatch``) runs the block decks with each seed's mismatch and again without it and
calibrates the model with both tables.

@MODEL@

The model and the static search take the comparator's offset from a deck that holds its inputs at
DC. The whole circuit's search ends 1 LSB above the model at tt, 2 LSB below at ss_cold and 5 LSB
above at ff_hot. Read as an offset at the comparator that is about +0.5, -1.8 and +5 mV, which the
preamp's inputs would carry from tracking the sense node's ramp in phi1 (design notes, Model's
offset and the whole circuit's decisions). Until that term is in the model, use the model's final
gm within about 5% of the transistors' at ff_hot.

Spread over mismatch
--------------------

Before calibration, ``make mismatch`` runs the raw bench at tt with code 32 held over 20 fixed
mismatch seeds, on the extracted core with every other block from its schematic (run of
2026-12-25, outside CI):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, code 32
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Replica gm, uncalibrated
     - 99.83 uS
     - 0.81 uS (0.81%)
     - 98.07 uS
     - 101.19 uS
   * - Core M1 gm·R
     - 0.919
     - 0.0099
     - 0.896
     - 0.937
   * - Replica gm·R
     - 0.946
     - 0.0076
     - 0.929
     - 0.957
   * - Branch current
     - 10.34 uA
     - 0.12 uA
     - 10.15 uA
     - 10.54 uA
   * - R step at the 31 to 32 carry
     - 1.09 LSB
     - 0.12 LSB
     - 0.95 LSB
     - 1.38 LSB

The process corners move the uncalibrated gm far more than mismatch does (raw at code 32 under
Electrical characteristics). Calibration trims out the resistor's share of either. What it cannot
see, the copy mirror's ratio, the replica against the core and the comparator's offset, stays in
the calibrated gm.

@MC@

Curves
------

The curves are drawn by ``doc/plot_curves.py`` (``make plots``) from the run folders of a sign-off
run. The benches simulate the extracted core (capacitance only) and every other block from its
schematic; gm against code is the model's, with the transistor points of the model bench's block
runs.

.. image:: gm_code.png

.. image:: gm_supply.png

.. image:: gm_temperature.png

.. image:: core_startup.png

.. image:: ugf_corners.png

.. image:: gm_mismatch.png

The drawn core, from ``layout/draw_png.py`` (``make layout-png``):

.. image:: sakgm_core_layout.png
