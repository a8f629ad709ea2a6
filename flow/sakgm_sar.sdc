# sakgm SAR constraints

# Take the low phase at 9 ns, the short end of the 45 to 55% duty, for the path from cmp
# A recalibration may run on a clock 5% faster, low for 8.57 ns in a 19.05 ns period, but only at
# the final supply of 1.08 V or more. That takes 1.38 ns off cmp's 29 ns. There the strobe starts
# 1.08 ns sooner than at 0.97 V (4.11 against 5.19 ns at slow process and 85 C, strobe bench), and
# the latch and the logic are faster too, so the power-up search at 50 MHz and 0.97 V stays the
# tighter case.
create_clock -name clk -period 20 -waveform {0 11} [get_ports clk]

# Clock the recal synchroniser from the free-running reference
# clk is the same reference after the kit clock gate outside, so both clocks share one waveform.
# The gate delays clk by 0.05 ns at the fast corner to about 0.4 ns at slow, so the hold check
# from clk_free into clk takes the largest delay as uncertainty.
create_clock -name clk_free -period 20 -waveform {0 11} [get_ports clk_free]
set_clock_uncertainty -hold 0.4 -from [get_clocks clk_free] -to [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_lgcp_1 -pin GCLK [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk_free rst_n recal cmp core_ok}]
set_load 0.01 [all_outputs]

# Port delays count from the clk port, not from the registers, because the latch, the
# strobe gate and the clock gate outside are all clocked ahead of the SAR's tree.

# Time cmp from the falling edge
# The latch fires late in phi2 of the cycle before the decision, and cmp is sampled at the rising
# edge that ends the decision cycle. Its maximum is the strobe's start plus the latch's decision,
# each at its slowest. The strobe rises 5.19 ns after the clock falls at the switched-capacitor
# block's input at slow process, 0.97 V and 85 C, and 4.81 ns at -40 C (strobe bench, signoff sim
# signoff/sakgm.toml strobe --corner ss_cold --at vdd=0.97 --at temp=-40,85). The decision takes
# the 4 ns that the row comparator_decide_low allows at slow process, -40 C and 0.97 V, not the
# 2.5 ns it measures there, so that the SAR meets timing wherever that row passes. The clock gate
# puts the clk port 0.33 ns behind that input, which is left as margin. The minimum of 2 ns is
# about the strobe's start at fast process and 1.32 V (1.85 ns at -40 C, strobe bench at ff_hot).
set_input_delay -clock clk -clock_fall -min 2 [get_ports cmp]
set_input_delay -clock clk -clock_fall -max 9.2 [get_ports cmp]

# Give cmp one and a half cycles from the falling edge
# The latch holds cmp until the next bit's strobe, more than 14 cycles after the edge that samples
# it. The setup check therefore moves one period on, to the second rising edge after the fall, and
# the hold check stays on the rising edge before the fall.
set_multicycle_path -setup 2 -from [get_ports cmp]
set_multicycle_path -hold 1 -from [get_ports cmp]

# Bound the asynchronous inputs
# rst_n, core_ok and recal each enter a two-stage synchroniser, so they keep a bound of one
# period and no hold check.
set_input_delay -clock clk 0 [get_ports {rst_n core_ok}]
set_input_delay -clock clk_free 0 [get_ports recal]
set_max_delay 20 -ignore_clock_latency -from [get_ports {rst_n core_ok recal}]
set_false_path -hold -from [get_ports {rst_n core_ok recal}]

# Budget the outputs
set outputs [get_ports {code[*] strobe_en sc_en cmp_en ref_en done bias_hold}]
set_output_delay -clock clk -max 2 $outputs
set_output_delay -clock clk -min 0 $outputs

# clk_en sets the kit clock gate's latch, which is open while clk is low. Its delay
# counts from the falling edge, so it settles within the high half of the cycle.
set_output_delay -clock clk -clock_fall -max 0.5 [get_ports clk_en]
set_output_delay -clock clk -clock_fall -min 0 [get_ports clk_en]
