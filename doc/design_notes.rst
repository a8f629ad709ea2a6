Design notes
============

Each entry is a failure met while building sakgm, with its cause and the fix that is now in the design.

Benches and simulation
----------------------

Loop counters lost in trim searches
   A ``let`` vector lives in the plot that was current when it was made, so a loop counter vanished at the
   first ``op`` inside the loop. The trim search keeps its counters and the code in ``set`` variables and
   loops with ``foreach``.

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

Logic and co-simulation
-----------------------

vlnggen names and exit status
   vlnggen names the library after the first argument ending in ``.v``, so an ``.sv`` source gave
   ``verilated.so``, and it exits 0 when Verilator fails. The Makefile links the source in as
   ``build/sar/sakgm_sar.v``, deletes the old library first and treats a missing library as the failure.

Two-state start in Verilator
   Verilator starts every flip-flop at 0, and a rst_n held low from time zero gives no falling edge. A
   flip-flop that resets to 1 would have started at 0, which for clk_en closes the clock gate for good. The
   code is stored with bit 5 inverted and clk_en is the inverse of done, so the all-zero state is the reset
   state, and the library is built with ``--x-initial 0``.

Unknown test on a concatenation
   Icarus 13 returns 1 from ``$isunknown`` on any concatenation, so the reset test flagged every output. The
   testbench tests a named 12-bit vector of the outputs instead.

Testbench hang on a stopped clock
   One case waited for a rising sc_en with no limit, so a broken reset hung the testbench. Every wait now
   counts cycles of the free-running reference clock and ends with a failure at its limit.
