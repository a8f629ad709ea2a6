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

RESULTS_TABLE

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

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `sakgm_top.spice`, which wires them with the kit cells and the logic |
| `rtl/sakgm_sar.sv` | SAR logic |
| `tb/sakgm_sar_tb.sv` | self-checking Icarus testbench of the RTL |
| `benches/` | ngspice benches, the trim-search scripts and the sweep figure script |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tests of the project's own scripts, and their inputs in `tests/cases/` |
| `doc/datasheet.rst` | ports, reset window and conditions of use |
| `doc/design_review.rst` | failing cases found in review, their fixes and the runs that cover them |
| `doc/design_notes.rst` | design failures met so far, with cause and fix |
