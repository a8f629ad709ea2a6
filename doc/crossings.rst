Crossings
=========

The sign-off corners hold process, temperature, supply and passives together: tt, ss_cold (slow, -40 C,
1.08 V, resistor and MIM wcs) and ff_hot (fast, 85 C, 1.32 V, bcs). The specification's ranges allow
other crossings, and ``make crossings`` runs each block's shortest bench once at each of them, and
the whole-circuit calibration once, outside CI. Their corners are in ``crossings/sakgm_crossings.toml``.
Every run simulates the extracted core (capacitance only) and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Crossing
     - Process, temperature, supply, passives
     - Why
   * - ss_cold_low
     - slow, -40 C, 0.97 V, wcs
     - the lowest supply at which the search may run (earliest reset release), slowest logic and latch
   * - ff_hot_low
     - fast, 85 C, 1.08 V, bcs
     - fast and hot at the low supply end
   * - ss_bcs_cold
     - slow, -40 C, 1.08 V, bcs
     - slow transistors with low passives push the code toward 63
   * - ff_wcs_hot
     - fast, 85 C, 1.32 V, wcs
     - fast transistors with high passives push the code toward 0
   * - ss_wcs_hot_low
     - slow, 85 C, 1.08 V, wcs
     - the largest branch current, the replica's least headroom
   * - fs_cold_low
     - fast NMOS and slow PMOS, -40 C, 1.08 V, wcs
     - the core's PMOS and cascodes with the least headroom

The MIM corner follows the passives' column, so Cref is 2.2 pF at wcs and 1.8 pF at bcs whatever the
transistors do, and no error in the design follows the transistor corner to offset it.

Runs
----

All figures below come from the runs of ``make crossings`` on 2026-12-25 (build/crossings), with
two benches mended on the way and run again the same day: the offset bench's strobe (design notes,
Offset bench strobe too short at the slow, cold, low-supply crossing) and the step bench's supply
ramp (design notes, Operating point lost at 0.97 V). The limit column gives the project's limit that
the same figure meets at the sign-off corners.

Block benches
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 28 14 10 10 10 10 10 10

   * - Figure (bench)
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ss_bcs_cold
     - ff_wcs_hot
     - ss_wcs_hot_low
     - fs_cold_low
   * - Replica gm at code 32, uS (raw)
     - reported
     - 94.1
     - 106.4
     - 111.7
     - 91.0
     - 89.1
     - 95.5
   * - Replica gm·R at code 32 (raw)
     - reported
     - 0.967
     - 0.918
     - 0.957
     - 0.942
     - 0.922
     - 0.978
   * - Branch current at code 32, uA (raw)
     - reported
     - 6.73
     - 15.65
     - 8.98
     - 11.64
     - 12.14
     - 6.59
   * - R step at the 31 to 32 carry, LSB (raw)
     - 0.5 to 1.5
     - 1.09
     - 1.15
     - 1.07
     - 1.43
     - 1.09
     - 1.08
   * - Whole circuit at 95% after the 90% crossing, 10 ns / 1 us / 100 us ramps, us (startup)
     - at most 1
     - 0.32 / 0.70 / 0
     - 0.55 / 0.52 / 0
     - 0.25 / 0.55 / 0
     - 0.16 / 0.35 / 0
     - 0.53 / 0.57 / 0
     - 0.56 / 0 / 0
   * - Held sense error after an MSB step, LSB (sense)
     - at most 0.25
     - 0.003
     - 0.004
     - 0.010
     - 0.004
     - 0.027
     - 0.023
   * - Comparator decision at 1 mV on the latch, ns (offset)
     - at most 4 (ss_cold, 0.97 V)
     - 2.38
     - 1.14
     - 1.56
     - 0.86
     - 1.69
     - 1.35
   * - Preamp gain (offset)
     - reported
     - 6.49
     - 4.25
     - 5.50
     - 5.16
     - 5.05
     - 6.62
   * - Replica gm at a trim search against fclk·Cref, % (ugf)
     - within 7
     - -0.5
     - +0.3
     - +1.5
     - -0.2
     - -2.7
     - +1.3
   * - Replica tail Vds - Vdsat, mV (ugf)
     - at least 0
     - 189
     - 236
     - 362
     - 315
     - 23
     - 338
   * - Replica gain (ugf)
     - at least 3
     - 4.82
     - 3.05
     - 3.18
     - 4.86
     - 4.81
     - 4.87
   * - Replica unity-gain frequency, MHz (ugf)
     - within 10% of tt (14.37)
     - 14.47
     - 13.86
     - 14.07
     - 14.55
     - 14.16
     - 14.76
   * - Trim code of the search (ugf)
     - 1 LSB from either end
     - 16
     - 53
     - 58
     - 13
     - 13
     - 16
   * - Held comparator input after the first code steps, LSB (step)
     - at most 0.5
     - 0.31
     - 0.29
     - 0.22
     - 0.27
     - 0.32
     - 0.24

The offset runs are nominal (no mismatch); their systematic offset is under 3 uV at every crossing.
ss_wcs_hot_low is the sign-off case ss_cold at 1.08 V and 85 C of the rows replica_tail_hot_low and
replica_gm_cref_hot_low, and reads the same there.

Whole-circuit calibration
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 28 14 10 10 10 10 10 10

   * - Figure (cal)
     - Limit
     - ss_cold_low
     - ff_hot_low
     - ss_bcs_cold
     - ff_wcs_hot
     - ss_wcs_hot_low
     - fs_cold_low
   * - Final code (LSBs to the nearer end)
     - at least 1
     - 13 (13)
     - 49 (14)
     - 55 (8)
     - 11 (11)
     - 10 (10)
     - 14 (14)
   * - Replica gm after calibration, uS
     - reported
     - 112.1
     - 93.0
     - 93.6
     - 111.6
     - 109.8
     - 113.0
   * - Cref, pF
     - reported
     - 2.198
     - 1.800
     - 1.799
     - 2.199
     - 2.199
     - 2.198
   * - gm against fclk·Cref, %
     - within 7
     - +2.1
     - +3.4
     - +4.0
     - +1.5
     - -0.1
     - +2.8
   * - Code final after the 90% crossing, us
     - at most 5
     - 3.46
     - 3.46
     - 3.46
     - 3.46
     - 3.46
     - 3.46
   * - Supply current after calibration, outputs excluded, uA
     - at most 50 (tt)
     - 24.6
     - 33.5
     - 18.9
     - 46.2
     - 46.5
     - 24.6

cal at ss_cold_low ramps the supply to 0.97 V and searches there, as an early release on a slow ramp
would, and holds it there. The supply current at the two wcs crossings at 85 C is near the limit
that the specification sets at tt alone: the branch current is largest there (about 18 uA an
output), because a constant gm needs more current where mobility falls.

Replica tail after calibration at ss_wcs_hot_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

cal prints the replica's tail margin after done (tail_margin_mv, Vds - Vdsat of the tail device
averaged over the run's last 0.6 us, as ugf reads it). A run of
``signoff sim crossings/sakgm_crossings.toml cal --corner ss_wcs_hot_low`` on 2026-12-26, on the
circuit whose outputs are valid at done (extracted core, capacitance only), read:

.. list-table::
   :header-rows: 1
   :widths: 50 20 20

   * - Figure (cal at ss_wcs_hot_low)
     - Limit
     - Value
   * - Final code (LSBs to the nearer end)
     - at least 1
     - 10 (10)
   * - Replica gm after calibration
     - reported
     - 110.5 uS
   * - gm against fclk·Cref
     - within 7%
     - +0.54%
   * - Replica tail Vds - Vdsat after done
     - reported (ugf's row: at least 0)
     - 0.6 mV
   * - iout0 at done against 2 us later
     - within 0.5%
     - -0.15%
   * - Code final / done after the 90% crossing
     - at most 5 us (code)
     - 3.46 / 4.66 us
   * - Supply current after calibration, outputs excluded
     - at most 50 uA (tt)
     - 63.7 uA

ugf's own search ends at code 13 there and reads 23 mV (row replica_tail_hot_low). The whole
circuit's search ends 3 LSB lower, at a smaller R and a larger branch current, and that takes
nearly all of the margin: the tail is at the edge of saturation after calibration at this
crossing. The supply current then included the copy's current, which flowed into its dummy drain
after done.

Ends of the trim with the recalibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two crossings whose codes lie nearest the trim's ends were run again on the circuit with the
recalibration, before the off NMOS that offsets the held gates' leakage was added and while the
stepped clock was still a delayed pulse source (``signoff sim crossings/sakgm_crossings.toml cal
--corner ss_wcs_hot_low,ss_bcs_cold``, 2026-12-26, extracted core). cal steps the clock to 52.5 MHz after its
power-up figures and recalibrates.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15 15

   * - Figure (cal)
     - Limit at the sign-off corners
     - ss_wcs_hot_low
     - ss_bcs_cold
   * - Final code (LSBs to the nearer end)
     - at least 1
     - 9 (9)
     - 55 (8)
   * - gm against fclk·Cref
     - within 7%
     - +1.62%
     - +3.69%
   * - iout0 at done against 2 us later
     - within 0.5%
     - -0.010%
     - +0.038%
   * - done after the 90% crossing
     - at most 5 us
     - 4.94 us
     - 4.94 us
   * - Replica tail Vds - Vdsat after done
     - reported
     - -6.9 mV
     - 356 mV
   * - Supply current after calibration, outputs excluded
     - at most 50 uA (tt)
     - 49.5 uA
     - 20.5 uA
   * - Copy's current after calibration
     - at most 0.05 uA
     - 0.0003 uA
     - 0.0003 uA
   * - Recalibration: code, change
     - within 1 LSB at unchanged conditions (cal_late)
     - 4, -5
     - 49, -6
   * - Recalibration: gm against the new fclk·Cref
     - within 7%
     - +2.16%
     - +3.18%
   * - Recalibration: iout0 held, largest clock-cycle mean
     - within 0.5%
     - -0.24%
     - -0.17%
   * - Recalibration: iout0 at done against 2 us later
     - within 0.5%
     - -0.003%
     - -0.007%
   * - Recalibration: request to done
     - at most 5 us
     - 4.44 us
     - 4.44 us

At ss_wcs_hot_low the search ends one code lower than on the earlier circuit, and the replica's tail
now sits 6.9 mV inside triode after calibration. No row judges it (design notes, Replica tail after
calibration at the largest branch current). The end wait was sized from the same two crossings on
the circuit before this one (design notes, End wait sized at the trim's ends), and iout0 is within
0.04% at done at both.

Findings
--------

- At ss_cold_low the offset bench first stopped: its strobe lasted 2 ns, too short for the latch at
  0.97 V and -40 C. The bench's clock was shorter than the switched-capacitor block's phi2, so the
  whole circuit was not affected. The bench now follows phi2, and the project row
  comparator_decide_low holds the decision time at ss_cold and 0.97 V.
- At ss_cold_low the step bench first found no operating point with its supply fixed at 0.97 V. Its
  supply now starts at 1.08 V at the corners below that and falls to the corner's supply in 100 ns.
- Calibration meets every row at every crossing. Its largest error against fclk·Cref is +4.0% at
  ss_bcs_cold, where the code (55) lies 8 LSB from the top end.
- The smallest margins at the crossings are the replica tail at the largest branch current (23 mV at
  ss_wcs_hot_low in ugf, held by a sign-off row, and 0.6 mV in cal after calibration there, which no
  row judges), the replica gain at ff_hot_low (3.05 against 3) and the
  carry step at ff_wcs_hot (1.43 LSB against 1.5).
