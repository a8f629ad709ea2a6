sakgm strobe delay from the falling clock edge
.param vdd=1.2
.csparam half={vdd/2}

* supply through its source impedance, with on-chip decoupling
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
cdecouple vdd 0 100p

* clock as in the SDC, high for 11 ns and low for 9 ns
* The clock starts high, so that the strobe is low and the latch reset, because with the latch
* strobed on equal inputs ngspice finds no operating point.
vclock clock_source 0 pulse({vdd} 0 11n 100p 100p 8.9n 20n)
rclock clock_source clock_pad 50
xclock_buffer clk clock_pad vdd 0 sg13g2_buf_1
cwire_clk clk 0 20f

* SAR clock gate, open, as at the top level
xclock_gate sar_clk clk vdd vdd 0 sg13g2_lgcp_1
cwire_sar_clk sar_clk 0 20f

* enables held high
xsc_en sc_en vdd vdd 0 sg13g2_buf_1
xref_en ref_en vdd vdd 0 sg13g2_buf_1
xstrobe_en strobe_en vdd vdd 0 sg13g2_buf_1

* bias of the switched-capacitor block
ibranch pbias 0 10u
iresistor 0 vr 10u
rresistor vr 0 30k
XMdiode pbias pbias vdd vdd sg13_lv_pmos w=48u l=4u ng=12

* phase and strobe generator with the latch as its load
xscr vdd 0 pbias vr clk sc_en ref_en strobe_en vsc_h vr_h strobe track sakgm_scr
vlatch_p latch_p 0 0.31
vlatch_n latch_n 0 0.3
xlatch vdd 0 latch_p latch_n strobe cmp sakgm_latch

.control
set num_threads=1
save v(clk) v(sar_clk) v(strobe) v(xscr.phi2_late)
echo "strobe: one falling clock edge at 11 ns"
tran 10p 20n

* time the edges from the clock at the block's input
* The operating point holds the clock high, as in the high phase, so the first falling edge
* gives the same delays as later ones (within 2 ps at ss, 0.97 V and -40 C).
meas tran clock_fall when v(clk)=$&half fall=1
meas tran gate_fall when v(sar_clk)=$&half fall=1
meas tran phase_rise when v(xscr.phi2_late)=$&half rise=1
meas tran strobe_rise when v(strobe)=$&half rise=1
let strobe_delay_ns = 1e9 * (strobe_rise - clock_fall)
let phase_delay_ns = 1e9 * (phase_rise - clock_fall)
let gate_delay_ns = 1e9 * (gate_fall - clock_fall)
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "phase_delay_ns = $&phase_delay_ns"
echo "gate_delay_ns = $&gate_delay_ns"
.endc

.end
