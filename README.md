# sakgm

sakgm is a self-calibrating constant-gm bias generator for the receive front end of an optical-link
chip in IHP SG13G2. A beta-multiplier core sets gm = 1/R. At power-up a six-bit SAR search trims R
until the drop across it equals the drop that a mirrored copy of the core current makes across a
switched-capacitor resistor of 1/(fclk·Cref), so every device the IP biases gets gm = fclk·Cref
(100 uS with a 50 MHz clock and a 2 pF MIM capacitor). The CML and TIA stages it feeds then keep a
gm/C bandwidth that follows the clock and not the resistor's spread. After the search the clock, the
comparator and the copy branch are switched off, and the core holds the code.

The analog blocks are SPICE subcircuits on the kit's sg13_lv devices, rppd resistors and cap_cmim
capacitors. The SAR logic is SystemVerilog, simulated with the transistors through ngspice's d_cosim
and Verilator.

```
  vdd ──┬─────────────┬──────────────┬────────────────┐
        │             │              │                │
  ┌─────┴──────┐ pbias│  ┌───────────┴──┐     ┌───────┴───────┐
  │ sakgm_core ├──────┼─►│  sakgm_scr   │     │ sakgm_outputs ├──► iout0..iout3
  │ beta mult. │      │  │ copy + Cref  │     └───────────────┘
  │ start-up   │      │  │ track/hold   │
  │ 6-bit trim │      │  └──────┬───────┘
  └──┬─────▲───┘      │   vsc_h │ vr_h
   vr│     │code[5:0] │  ┌──────▼───────┐   ┌──────────────┐
     └─────┼──────────┴─►│ sakgm_preamp ├──►│ sakgm_latch  ├── cmp
           │             └──────────────┘   └──────▲───────┘    │
           │                                 strobe│            │
        ┌──┴────────────────────────────────────────┴───────────▼──┐
clk ───►│ sakgm_sar (SystemVerilog): settle count, SAR, enables     │◄── rst_n
        └───────────────────────────────────────────────────────────┘
```

## Results

The core (`sakgm_core`) is drawn by `layout/sakgm_core.py` and extracted with its wiring capacitance
(no wire resistance). Every other block is simulated from its SPICE netlist with junction areas and
estimated wire loads. Each figure below is given twice: "ext." from the run of
`signoff run signoff/sakgm.toml` of 2026-12-25, which simulates the extracted core in every bench, and
"sch." from `signoff sim signoff/sakgm.toml <benches> --schematic --samples 0` of the same day, which
simulates the core's schematic. The core_startup row comes from `signoff run signoff/sakgm_core.toml`
(ext.) and `signoff sim signoff/sakgm_core.toml core_startup --schematic` (sch.). The bench that makes
each figure is named in the first column. Corners are tt (1.2 V, 25 C), ss_cold (1.08 V, -40 C,
resistor and MIM corners wcs) and ff_hot (1.32 V, 85 C, bcs); "1.08 V, 85 C" keeps each corner's
process and passives.

| Figure (bench) | Limit | tt sch. | tt ext. | ss_cold sch. | ss_cold ext. | ff_hot sch. | ff_hot ext. |
|---|---|---|---|---|---|---|---|
| Replica gm after calibration (cal) | 90 to 110 uS at tt | 102.6 uS | 101.8 uS | 113.2 uS | 112.1 uS | 93.3 uS | 92.6 uS |
| gm against the typical (goals) | within 7% | | | +10.3% (open) | +10.1% (open) | -9.1% (open) | -9.1% (open) |
| gm against fclk·Cref of that corner (cal) | within 7% | +2.7% | +1.9% | +3.0% | +2.0% | +3.7% | +2.9% |
| Final code (cal), LSBs to the nearer end | at least 1 | 30 (30) | 30 (30) | 14 (14) | 14 (14) | 51 (12) | 51 (12) |
| Code final after the 90% crossing (cal) | at most 5 us | 3.46 us | 3.46 us | 3.46 us | 3.46 us | 3.46 us | 3.46 us |
| Supply current after calibration, outputs excluded (cal) | at most 50 uA at tt | 30.1 uA | 29.7 uA | | | | |
| gm against fclk·Cref, search at 0.97 V (cal_low) | within 7% | +5.0% | +4.2% | +4.8% | +3.8% | +4.9% | +4.1% |
| Code final with the latest release (cal_late) | at most 5 us | 4.76 us | 4.76 us | | | | |
| Replica gm before calibration, code 32 (raw) | reported | 101.2 uS | 100.4 uS | 95.8 uS | 94.9 uS | 108.1 uS | 107.3 uS |
| Replica gm·R at code 32 (raw) | reported | 0.953 | 0.946 | 0.982 | 0.972 | 0.933 | 0.926 |
| R step at the 31 to 32 carry (raw) | 0.5 to 1.5 LSB | 1.08 LSB | 1.08 LSB | 1.05 LSB | 1.05 LSB | 1.33 LSB | 1.33 LSB |
| Whole circuit at 95% after the 90% crossing, worst ramp (startup) | at most 1 us | 0.37 us | 0.39 us | 0.57 us | 0.55 us | 0.35 us | 0.37 us |
| Core alone at 95% after the 90% crossing, worst ramp (core_startup) | at most 1 us | 0.40 us | 0.43 us | 0.57 us | 0.54 us | 0.44 us | 0.46 us |
| Replica unity-gain frequency (ugf) | within 10% of tt | 14.49 MHz | 14.37 MHz | 14.79 MHz | 14.65 MHz | 14.15 MHz | 14.01 MHz |
| Replica gain (ugf) | at least 3 | 4.04 | 4.00 | 4.91 | 4.87 | 3.14 | 3.11 |
| Replica tail Vds - Vdsat (ugf) | at least 0 | 361 mV | 364 mV | 281 mV | 284 mV | 445 mV | 449 mV |
| Replica gm at a trim search against fclk·Cref (ugf) | within 7% | +1.2% | +0.5% | +1.5% | +0.6% | +2.0% | +1.2% |
| Replica tail Vds - Vdsat at 1.08 V, 85 C (ugf) | at least 0 | 129 mV | 133 mV | 20 mV | 23 mV | 232 mV | 236 mV |
| Replica gm against fclk·Cref at 1.08 V, 85 C (ugf) | within 7% | -0.5% | -1.2% | -2.2% | -2.7% | +1.1% | +0.3% |
| gm change over 1.08 to 1.32 V, code held (supply) | at most 4% | 0.95% | 0.96% | 1.24% | 1.25% | 0.81% | 0.86% |
| gm drift over -40 to 85 C, code held (tempco, stretch) | at most 6% | 3.36% | 3.23% | 3.52% | 3.32% | 3.26% | 3.15% |
| Smallest replica tail margin over -40 to 85 C (tempco) | reported | 244 mV | 248 mV | 27 mV | 30 mV | 451 mV | 455 mV |
| Comparator offset, 30 samples (offset) | sigma at most 1.5 mV | | 0.997 mV | | | | |
| Comparator decision at 1 mV on the latch, ss_cold at 0.97 V (offset) | at most 4 ns | | | | 2.38 ns | | |
| Held sense error after an MSB step (sense) | at most 0.25 LSB | 0.003 LSB | 0.003 LSB | 0.008 LSB | 0.008 LSB | 0.004 LSB | 0.004 LSB |
| Held comparator input after the first code steps (step) | at most 0.5 LSB | 0.24 LSB | 0.25 LSB | 0.21 LSB | 0.23 LSB | 0.27 LSB | 0.28 LSB |

The offset and sense benches hold no core, so their figures do not depend on the view; the offset
bench was not run in the schematic run. The offset figures come from runs of the offset bench after
its strobe was widened (design notes, Offset bench strobe too short at the slow, cold, low-supply
crossing): `signoff sim signoff/sakgm.toml offset` at tt over 30 samples and at ss_cold with 0.97 V. The core's layout itself is signed off by
`signoff run signoff/sakgm_core.toml` (DRC, LVS, extraction, core_startup): 4213 um2 and 397 fF of
wiring on 2026-12-25. The spread of the uncalibrated gm over 20 mismatch seeds is in the datasheet
(section Spread before calibration), and the runs at the crossings of the specification's ranges are
in the document Crossings.

The calibration ends 2 LSB below the static trim search of the supply and ugf benches at all three
corners (codes 30, 14 and 51 against 32, 16 and 53, both views), while the step bench holds the
core's settling error at the strobe to 0.28 LSB. This systematic part of the calibration error is
inside the gm_cref row (+1.9% to +2.9% extracted). Runs of the sense deck at tt trace it to the
sense node's track-and-hold switch: with ideal switches the held voltage is 1.0% over
I/(fclk·Cref), with the real track-and-hold switch 3.0% under, and by hand estimate most of that is
the switch's lag behind the node's ramp during phi1, which the vr side does not share (design notes,
Held sense voltage under I/(fclk·Cref)). It is not mended yet.

Rows not listed (the model, the SAR bench around the model and the OpenROAD flow) are not built yet
and stand in `signoff/pending` with the two gm goals, whose miss is the kit's own MIM corner: gm
follows Cref, which moves by +10% and -10% at the slow and fast corners.

## Getting started

On a fresh machine with ngspice 45, Verilator, Icarus Verilog, the ihp-sg13g2 kit under `$PDK_ROOT`
and `signoff` on the path, these two commands do all the set-up and then run the main job and the
tests:

```
make setup calibrate      # whole circuit calibrating at tt: prints the final code and gm
make setup test           # RTL testbench, script tests, then signoff run on every configuration
```

`make calibrate CORNER=ss_cold` runs another corner. `make setup` installs the Debian and Python
packages that the build uses and stops with a message when a tool or the kit is missing. KLayout's
Python module must be importable by `$PYTHON_EXE` (default `python3`) to draw the core.

Two runs stay outside CI: `make mismatch` runs raw over 20 mismatch seeds at tt (under a minute on
8 cores), and `make crossings` runs each block's bench and the whole-circuit calibration at the
crossings of the specification's ranges (about 35 minutes on 8 cores).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the project's benches at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where
a row asks for it, and holds each figure to the specification's limits in
`signoff/sakgm.limits.toml`, which is a locked copy that the project never edits. The last line of
its output is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is listed in `signoff/pending`, a row each with its reason, and the test command prints that
list before the run.

`signoff run signoff/sakgm_core.toml` signs off the drawn core: it runs the kit's DRC, LVS against
`ip/sakgm_core.spice`, the extraction, the core_startup bench at the three corners on the extracted
netlist, and the planted layout fault. It takes about 20 seconds. The Makefile draws the core's GDS
from `layout/sakgm_core.py` before either sign-off run, and `make layout-rules` measures the kit's
latch-up and wide-metal spacing rules that the DRC deck leaves out (`layout/check_rules.py`).

`signoff run signoff/sakgm.toml` took 24 minutes on 8 cores on 2026-12-25, and the whole of CI
(`.ci/run` on a clean clone with an empty HOME: set-up, RTL testbench, script tests, layout rules and
both sign-off runs) 26.7 and 27.6 minutes in its two runs of that day. Most of it goes to the seven whole-circuit calibrations (cal at
three corners, cal_low at three, cal_late at tt), about 13 minutes of CPU time each on one thread
with the extracted core, and to the three step runs, about 8 minutes each. Every other bench takes under 2 minutes a corner.

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `sakgm_top.spice`, which wires them with the kit cells and the logic |
| `rtl/sakgm_sar.sv` | SAR logic |
| `tb/sakgm_sar_tb.sv` | self-checking Icarus testbench of the RTL |
| `benches/` | ngspice benches, the trim-search scripts and the sweep figure script |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tests of the project's own scripts, and their inputs in `tests/cases/` |
| `doc/datasheet.rst` | ports, reset window, conditions of use and the main curves |
| `doc/plot_curves.py` | draws `doc/gm_supply.png` and `doc/gm_temperature.png` (generated, committed) from a sign-off run |
| `doc/design_review.rst` | failing cases found in review, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met so far, with cause and fix |
| `doc/crossings.rst` | figures of the runs at the crossings of the specification's ranges (`make crossings`) |
| `layout/sakgm_core.py` | KLayout script that draws the core into `build/gds/` (`make gds`) |
| `layout/check_rules.py` | the project's check of the kit's latch-up and wide-metal spacing rules |
| `layout/draw_png.py` | draws `doc/sakgm_core_layout.png` (generated, committed) from the GDS (`make layout-png`) |
| `crossings/` | configuration of the crossings' corners, run outside CI |
| `tests/faults/` | planted faults, patches that the sign-off applies to a copy of the project |
