# sakgm

sakgm is a self-calibrating constant-gm bias generator for the receive front end of an optical-link
chip in IHP SG13G2. A beta-multiplier core sets gm = 1/R. At power-up a six-bit SAR search trims R
until the drop across it equals the drop that a mirrored copy of the core current makes across a
switched-capacitor resistor of 1/(fclk·Cref), so every device the IP biases gets gm = fclk·Cref
(100 uS with a 50 MHz clock and a 2 pF MIM capacitor). The CML and TIA stages it feeds then keep a
gm/C bandwidth that follows the clock and not the resistor's spread. After the search the clock, the
comparator and the copy branch are switched off, and the core holds the code. In an idle frame the
host can raise recal for a new search, and the outputs hold their current on their own gates until
the new one is ready.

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
        └───────────────────────────────────────────────────────────┘◄── recal
```

## Results

The datasheet (`doc/datasheet.rst`) holds the electrical characteristics, the reset window, the
calibration sequence, the model and the curves. Its main figures follow, each as minimum / typical /
maximum over the corners tt (1.2 V, 25 C), ss_cold (1.08 V, -40 C, resistor and MIM corners wcs)
and ff_hot (1.32 V, 85 C, bcs), typical being tt. The runs that made each column are named in the
datasheet under Electrical characteristics. "Extracted" simulates the core (`sakgm_core`, drawn by
`layout/sakgm_core.py`) from its extracted netlist with wiring capacitance and every other block from
its SPICE netlist with junction areas and estimated wire loads, in the CI run of this circuit.
"Schematic" simulates every block, the core too, from its SPICE netlist, on the circuit before the
comparator's strobe moved one cycle earlier in each bit; the offset and sense benches hold no core,
so their figures stand in that column alone. "Model" is the real-number model, calibrated by the RTL in Icarus.

| Figure (bench) | Limit | Schematic | Extracted | Model |
|---|---|---|---|---|
| Replica gm after calibration (cal; model: model) | 90 to 110 uS at tt | 93.0 / 103.1 / 114.0 uS | 92.2 / 102.3 / 113.0 uS | 92.9 / 103.2 / 114.2 uS |
| gm against fclk·Cref of that corner (cal; model: model) | within 7% | 3.1 / 3.1 / 3.8 % | 2.3 / 2.3 / 2.9 % | 3.2 / 3.3 / 3.9 % |
| Final code (cal; model: model) | at least 1 LSB from either end | 14 / 30 / 51 | 14 / 30 / 51 | 13 / 29 / 50 |
| Code final after the 90% crossing, at the last decision (cal) | at most 5 us | 3.46 / 3.46 / 3.46 us | 3.46 / 3.46 / 3.46 us | — |
| done after the 90% crossing (cal) | at most 5 us | 4.94 / 4.94 / 4.94 us | 4.94 / 4.94 / 4.94 us | — |
| gm against fclk·Cref, search at 0.97 V (cal_low) | within 7% | 4.7 / 5.0 / 5.0 % | 3.9 / 4.2 / 4.2 % | — |
| iout0 at done against its value 2 us later (cal) | within 0.5% | -0.012 / -0.003 / 0.017 % | -0.015 / -0.004 / 0.019 % | — |
| Supply current after calibration, outputs excluded (cal) | at most 50 uA at tt | 27.2 / 32.2 / 36.6 uA | 26.9 / 31.8 / 36.2 uA | — |
| Copy branch's current after calibration, before and after the recalibration (cal) | at most 0.05 uA | 0.27, 0.32 and 0.0072 nA at ss_cold, tt and ff_hot after power-up; 0.27, 0.32 and 0.0063 nA after the recalibration | 0.27, 0.32 and 0.0077 nA at ss_cold, tt and ff_hot after power-up; 0.27, 0.32 and 0.0067 nA after the recalibration | — |
| Preamp tail's current after calibration, before and after the recalibration (cal) | at most 0.05 uA | 0.05 pA, 41 pA and 3.4 nA at ss_cold, tt and ff_hot, the same after the recalibration | 0.05 pA, 41 pA and 3.4 nA at ss_cold, tt and ff_hot, the same after the recalibration | — |
| Recalibration after a 5% clock step: request to done (cal) | at most 5 us | 4.44 / 4.44 / 4.44 us | 4.44 / 4.44 / 4.44 us | — |
| Recalibration: iout0 held, largest clock-cycle mean against the cycle before (cal; cal_late at tt) | within 0.5% | -0.30 / -0.30 / -0.11 %; -0.32 % | -0.30 / -0.30 / -0.11 %; -0.32 % | — |
| Recalibration: iout0 at done against 2 us later (cal) | within 0.5% | -0.007 / -0.007 / -0.001 % | -0.008 / -0.008 / -0.001 % | — |
| Recalibration: gm against the new fclk·Cref (cal) | within 7% | 2.9 / 3.8 / 4.4 % | 2.1 / 3.1 / 3.5 % | — |
| Recalibration at unchanged conditions: code change (cal_late, tt) | within 1 LSB | 0 | 0 | — |
| Replica gm before calibration, code 32 (raw) | reported | 95.9 / 101.2 / 108.1 uS | 94.9 / 100.4 / 107.4 uS | — |
| R step at the 31 to 32 carry (raw; with wire resistance: `make trim-rc`) | 0.5 to 1.5 LSB | 1.04 / 1.07 / 1.34 LSB | 1.04 / 1.07 / 1.34 LSB; with wire resistance 1.05 / 1.09 / 1.37 LSB | — |
| Whole circuit at 95% after the 90% crossing, worst of 10 ns, 1 us and 100 us ramps (startup) | at most 1 us | 0.35 / 0.37 / 0.57 us | 0.37 / 0.39 / 0.55 us | — |
| Core alone at 95%, worst ramp (core_startup) | at most 1 us | 0.40 / 0.40 / 0.56 us | 0.43 / 0.43 / 0.54 us | — |
| Replica unity-gain frequency (ugf) | within 10% of tt | 14.22 / 14.56 / 14.86 MHz | 14.09 / 14.43 / 14.72 MHz | — |
| gm change over 1.08 to 1.32 V, code held (supply; model: model) | at most 4% | 0.80 / 0.92 / 1.19 % | 0.85 / 0.93 / 1.20 % | 0.89 / 0.93 / 1.06 % |
| gm drift over -40 to 85 C, code held (tempco; model: model) | at most 6% (stretch) | 3.25 / 3.36 / 3.52 % | 3.15 / 3.23 / 3.33 % | 3.15 / 3.23 / 3.34 % |
| Comparator offset, sigma over 30 samples at tt (offset, no core in the bench) | at most 1.5 mV | 0.794 mV | — | — |
| Held comparator input after the first code steps (step) | at most 0.5 LSB | 0.26 / 0.26 / 0.33 LSB | 0.27 / 0.27 / 0.34 LSB | — |
| Calibrated gm against its mismatch-free value, 20 seeds at tt (model_mc) | within 7% | — | — | -2.03 / -0.07 / 1.70 % |
| Model's calibrated gm against the whole circuit's at the same corner (model) | within 2% | — | — | +0.49 / +0.89 / +1.05 % |
| Model's gm after the recalibration against the whole circuit's (model) | within 2% | — | — | -0.03 / +0.92 / +0.92 % |
| Model's recalibration after a 5% clock step: code, gm change (model) | reported | — | — | 9, 24, 44; +4.54, +4.77, +4.69 % |
| SAR through the OpenROAD flow: router, antenna and KLayout DRC violations, worst setup and hold slack at the slow corner derated to 0.97 V and at the fast corner (flow, run of 70280dd) | 0, and no negative slack | | 0; 7.109, 0.212, 9.520, 0.116 ns | |
| SAR bench around the model, failed checks; unknown outputs after reset (sar) | 0; 0 | | | 0 of 23,677; 0 of 1,271 checks |

The two goals of 7% against the typical gm at ss_cold and ff_hot stay open in `signoff/pending`:
calibration makes gm follow Cref, and the kit's MIM corners move Cref by +10% and -10% there, so
gm reads +10.5% at ss_cold and -9.8% at ff_hot (extracted). The design notes record the analysis and three attempts. Every other
row of the specification is met.

## Getting started

On a fresh machine with ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the ihp-sg13g2 kit under
`$PDK_ROOT` and `signoff` on the path, these two commands do all the set-up and then run the main job and the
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
crossings of the specification's ranges (about 35 minutes on 8 cores). `make model CORNER=tt` runs
the model bench at one corner, `make model-mismatch` the model over its 20 seeds, `make
test-sar-model` the SAR benches on the model, `make flow` the SAR through the OpenROAD flow into
`build/flow`, and `make plots` redraws the datasheet's curves from the last sign-off run.

`make trim-rc` checks the trim string with wire resistance, which the capacitance-only extraction of
CI cannot see. It extracts the core with `parasitics = "rc"` through a copy of
`signoff/sakgm_core.toml` in `build/trim_rc/`, runs raw at tt, ss_cold and ff_hot on that netlist
through a copy of `signoff/sakgm.toml`, and prints the 31 to 32 carry, the LSB and R at codes 0, 31,
32 and 63. It fails when the carry leaves the range of the row trim_carry. It takes under a minute on
2 cores.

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

`signoff run signoff/sakgm.toml` runs every bench of the specification at its corners, the model
and its mismatch seeds, the SAR benches on the model and the OpenROAD flow, and plants its four faults
(`tests/faults/replica_load_length.patch`, `preamp_load_length.patch`, `sar_early_decision.patch` and
`sar_reset_flop.patch`);
the layout fault `layout_port_label.patch` is planted by the core's sign-off. The whole of CI (`.ci/run` on a
clean clone with an empty HOME: set-up, RTL testbench, script tests, layout rules and both sign-off
runs) took 4367 s (73 minutes) on a clean clone of commit bec1ab2 on 2026-12-27, with sakgm_core SIGNOFF PASS
and sakgm SIGNOFF OPEN on the two Cref goals alone; the sakgm benches took 3732 s and the four
planted faults 538 s. That is over the 30 minutes that CI should take on 8 cores, and longer than
the 2702 s of e37c670 before it, because the model bench now runs the whole circuit's calibration
at each corner (about 32 minutes a corner under the full load) and each model_mc seed runs every
block of one chip. The runs that cost most are the whole-circuit calibrations (cal, model, cal_late,
cal_low and step) and the model's 20 mismatch seeds (design notes, Run time of the calibration decks
with the recalibration, which lists each bench's share). Runs start in the order of the rows, the
locked rows first, so cal_late, whose rows are the project's, starts about 34 minutes in and ends
the bench stage.

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `sakgm_top.spice`, which wires them with the kit cells and the logic |
| `rtl/sakgm_sar.sv` | SAR logic |
| `tb/sakgm_sar_tb.sv` | the SAR's self-checking Icarus bench, with a comparator stand-in (`make test-rtl`) or around the model, and its reset test (`tb/run_sar.sh`, bench `sar`) |
| `model/sakgm_model.sv` | real-number model of the core, the switched-capacitor resistor and the comparator |
| `model/sakgm_model_run.sv`, `model/model_bench.py` | the model's calibration run, and the command benches `model` and `model_mc`, which simulate the blocks of one chip in one session, write the model's table and run it, `model` against the whole circuit's calibration |
| `flow/` | the SAR through the OpenROAD flow for sg13g2_stdcell, its constraints and corner reports (bench `flow`) |
| `benches/` | ngspice benches (among them `kick.sp`, the enable and hold kicks on pbias, run by hand: `signoff sim signoff/sakgm.toml kick`), the trim-search scripts, the sweep figure script and the trim table of `make trim-rc`; `benches/model/` holds the model bench's decks, the whole circuit's two searches and the one-chip session |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tests of the project's own scripts, and their inputs in `tests/cases/` |
| `doc/datasheet.rst` | the product datasheet: ports, reset window, calibration, electrical characteristics, logic, model and curves |
| `doc/plot_curves.py` | draws the datasheet's curves (`doc/gm_code.png`, `gm_supply.png`, `gm_temperature.png`, `core_startup.png`, `ugf_corners.png`, `gm_mismatch.png`, `recal_iout0.png`; generated, committed) from a sign-off run (`make plots`) |
| `doc/design_review.rst` | failing cases found in review, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met so far, with cause and fix, and the record of the two open goals |
| `doc/crossings.rst` | figures of the runs at the crossings of the specification's ranges (`make crossings`) |
| `layout/sakgm_core.py` | KLayout script that draws the core into `build/gds/` (`make gds`) |
| `layout/check_rules.py` | the project's check of the kit's latch-up and wide-metal spacing rules |
| `layout/draw_png.py` | draws `doc/sakgm_core_layout.png` (generated, committed) from the GDS (`make layout-png`) |
| `crossings/` | configuration of the crossings' corners, run outside CI |
| `tests/faults/` | planted faults, patches that the sign-off applies to a copy of the project |
