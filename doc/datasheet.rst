sakgm datasheet
===============

sakgm sets the gm of every device that it biases to fclk·Cref, which is 100 uS with a 50 MHz clock
and its 2 pF MIM reference capacitor. You release rst_n once the supply is up, the IP trims its
beta-multiplier resistor in about 3.3 us, raises done and stops its own clock. The four outputs then
hold their current until the next reset.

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
     - PMOS current sources, one branch current each (11.05 uA at tt in cal, extracted core, sign-off run of 2026-12-25), compliance 0 to vdd - 0.25 V
   * - code[5:0]
     - output
     - trim code, for test
   * - done
     - output
     - high once the code is final

Reset
-----

The search takes 162 clock cycles after rst_n rises: two to synchronise the reset, 52 with the core's
start-up sense high, and 108 for the six bits. You must release rst_n within this window:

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
the 90% crossing (cal_late at tt, on the schematic and on the extracted core alike). Released at 0.97 V, the search may run well below the
final supply, and the held code then carries the supply sensitivity of gm from 0.97 V to the final
supply. The bench cal_low covers that case at every corner, where gm stays within 5.0% of
fclk·Cref on the schematic and 4.2% on the extracted core (runs of 2026-12-25).

Calibration
-----------

After reset the IP waits until the core's start-up sense has been high for 52 cycles. If the sense
falls, the wait starts again. The SAR then decides the six bits MSB first from code 32, by comparing
the drop across the trim resistor with the drop that a copy of the core current makes across the
switched-capacitor resistor. The bits last 16, 24, 20, 16, 16 and 16 cycles, because the core must
settle the 16 and 8 LSB steps of the first two decisions to half an LSB before the next strobe.
After the LSB it raises done, turns off the copy branch, the comparator and the switched-capacitor
clock, and closes the clock gate of its own flip-flops.

While the bits are decided (bias_hold high), the four outputs are switched off pbias and hold the
current of code 32 on their own gates, so the core settles against a third of its gate load. They
take the calibrated current when done rises, and need about 1 us after done to settle: in a run of
the cal deck at tt on the extracted core (2026-12-25, final code 30) iout0 read 9.51 uA 50 ns after
done, 10.52 uA at 300 ns, 10.95 uA at 600 ns and 11.09 uA at 1 us, and the replica's gm dipped to
96.3 uS at 100 to 200 ns and read 100.9 uS at 600 ns and 102.0 uS at 1 us. Wait at least 1 us
after done before relying on the bias to within 1%.

gm follows Cref. The kit's MIM corners move Cref by +10% (slow, cold) and -10% (fast, hot), and
the calibrated gm moves with it. The replica stage's unity-gain frequency, whose load is also a MIM
capacitor, follows the clock and not Cref.

Spread before calibration
-------------------------

``make mismatch`` runs the raw bench at tt with code 32 held, over 20 fixed mismatch seeds, on the
extracted core (capacitance only) with every other block from its schematic. Its run on 2026-12-25
(build/mismatch) read:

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

The process corners move the uncalibrated gm far more than mismatch does: 94.9 uS at ss_cold and
107.3 uS at ff_hot (raw in the sign-off run of 2026-12-25, extracted core). Calibration trims out
the resistor's share of either. What it cannot see (the copy mirror's ratio, the replica against the
core and the comparator's offset) stays in the calibrated gm; the spread after calibration is not
measured yet and comes with the model's mismatch runs.

Curves
------

The curves below are drawn by ``doc/plot_curves.py`` (``make plots``) from the supply and tempco
benches of the sign-off run of 2026-12-25, which simulates the extracted core (capacitance only) and
every other block from its schematic. Each bench first trims the code at its corner (at 25 C
for tempco), then holds it while it sweeps. Each corner keeps its own process and passive corners,
with its own temperature in the supply sweep and its own supply in the temperature sweep.

.. image:: gm_supply.png

.. image:: gm_temperature.png

Results are listed in the README, each with the run that made it.
