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

Every figure below comes from one run of `signoff run signoff/sakgm.toml` on the schematic: every
block is simulated from its SPICE netlist with junction areas and estimated wire loads, and no layout
is extracted yet. The bench that makes each figure is named in the first column. Corners are tt
(1.2 V, 25 C), ss_cold (1.08 V, -40 C, resistor and MIM corners wcs) and ff_hot (1.32 V, 85 C, bcs).

| Figure (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Replica gm after calibration (cal) | 90 to 110 uS at tt | 101.1 uS | 110.4 uS | 92.7 uS |
| gm against the typical (goals) | within 7% | | +9.2% (open) | -8.3% (open) |
| gm against fclk·Cref of that corner (cal) | within 7% | +1.2% | +0.5% | +3.0% |
| Final code (cal), LSBs to the nearer end | at least 1 | 31 (31) | 15 (15) | 51 (12) |
| Code final after the 90% crossing (cal) | at most 5 us | 3.46 us | 3.46 us | 3.46 us |
| Supply current after calibration, outputs excluded (cal) | at most 50 uA at tt | 29.8 uA | | |
| gm against fclk·Cref, search at 0.97 V (cal_low) | within 7% | +1.3% | +0.6% | +3.2% |
| Code final with the latest release (cal_late) | at most 5 us | 4.76 us | | |
| Replica gm before calibration, code 32 (raw) | reported | 100.3 uS | 95.1 uS | 105.9 uS |
| Replica gm·R at code 32 (raw) | reported | 0.927 | 0.949 | 0.906 |
| R step at the 31 to 32 carry (raw) | 0.5 to 1.5 LSB | 1.08 LSB | 1.05 LSB | 1.33 LSB |
| Core at 95% after the 90% crossing, worst ramp (startup) | at most 1 us | 0.40 us | 0.56 us | 0.33 us |
| Replica unity-gain frequency (ugf) | within 10% of tt | 15.15 MHz | 15.21 MHz | 15.10 MHz |
| Replica gain, tail Vds - Vdsat (ugf) | at least 3, at least 0 | 3.85, 95 mV | 4.54, 39 mV | 3.22, 179 mV |
| gm change over 1.08 to 1.32 V, code held (supply) | at most 4% | 2.63% | 2.88% | 2.59% |
| gm drift over -40 to 85 C, code held (tempco, stretch) | at most 6% | 7.07% | 15.8% | 4.91% |
| Comparator offset, 30 samples (offset) | sigma at most 1.5 mV | 1.00 mV | | |
| Held sense error after an MSB step (sense) | at most 0.25 LSB | 0.19 LSB | 0.16 LSB | 0.22 LSB |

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
packages that the build uses and stops with a message when a tool or the kit is missing.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the project's benches at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where
a row asks for it, and holds each figure to the specification's limits in
`signoff/sakgm.limits.toml`, which is a locked copy that the project never edits. The last line of
its output is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is listed in `signoff/pending`, a row each with its reason, and the test command prints that
list before the run.

A whole run takes about 15 minutes on 8 cores. Most of it goes to the seven whole-circuit
calibrations (cal at three corners, cal_low at three, cal_late at tt). One cal run at tt takes about
9 minutes of CPU time on one thread.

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
