sakgm SAR co-simulation smoke test

* The search runs in Verilator through one d_cosim instance and the recal
* synchroniser is built from the kit's flip-flops, as in sakgm_top. vlnggen
* keeps the port order of sakgm_search, and a bus enters its vector MSB first:
*   input vector   [clk rst_n recal_sync cmp core_ok]
*   output vector  [code5 code4 code3 code2 code1 code0 strobe_en sc_en cmp_en ref_en done clk_en bias_hold]
* The library path begins at the project's root, which signoff writes
* in before the run.

.param vdd=1.2

* Bridge and co-simulation models
*
* Set every delay to 10 ps, since the XSPICE defaults of 1 ns would shift
* each clock edge that passes through a bridge.
.model sar_cosim d_cosim simulation="$ROOT/build/sar/sakgm_sar.so" delay=10p
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* Supply
vsup vdd 0 {vdd}

* Reference clock, 50 MHz through a source impedance
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk_pad 50
xclkbuf clk_ref clk_pad vdd 0 sg13g2_buf_1

* Clock gate of the SAR
xgate gclk clk_ref gate vdd 0 sg13g2_lgcp_1
xgatebuf gate clk_en_bridge vdd 0 sg13g2_buf_1
cgclk gclk 0 20f $ estimated wire load of the SAR clock tree

* Reset released after 0.3 us, core_ok held high
vrst rst_source 0 pwl(0 0 300n 0 300.1n {vdd})
rrst rst_source rst_n 1k
vok ok_source 0 {vdd}
rok ok_source core_ok 1k

* Recalibration asked for at 5.005 us and held high
vrecal recal_source 0 pwl(0 0 5.005u 0 5.0051u {vdd})
rrecal recal_source recal 1k

* Recal synchroniser on the free clock
xsync0 recal_meta recal_meta_n clk_ref recal rst_n vdd 0 sg13g2_dfrbp_1
xsync1 recal_sync recal_sync_n clk_ref recal_meta rst_n vdd 0 sg13g2_dfrbp_1

* Comparator stand-in, 1 while code > 45
xcmp_low cmp_low code3 code2 code1 vdd 0 sg13g2_and3_1
xcmp_mid cmp_mid code4 cmp_low vdd 0 sg13g2_or2_1
xcmp_top cmp code5 cmp_mid vdd 0 sg13g2_and2_1

* SAR in co-simulation
abridge_in [gclk rst_n recal_sync cmp core_ok] [d_clk d_rst_n d_recal_sync d_cmp d_core_ok] sar_in
asar [d_clk d_rst_n d_recal_sync d_cmp d_core_ok]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_strobe_en d_sc_en d_cmp_en d_ref_en d_done d_clk_en d_bias_hold] sar_cosim
abridge_out [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_strobe_en d_sc_en d_done d_clk_en]
+ [code5_bridge code4_bridge code3_bridge code2_bridge code1_bridge code0_bridge strobe_en_bridge sc_en_bridge done_bridge clk_en_bridge]
+ sar_out

* Buffer every bridge output on the supply
xcode5 code5 code5_bridge vdd 0 sg13g2_buf_1
xcode4 code4 code4_bridge vdd 0 sg13g2_buf_1
xcode3 code3 code3_bridge vdd 0 sg13g2_buf_1
xcode2 code2 code2_bridge vdd 0 sg13g2_buf_1
xcode1 code1 code1_bridge vdd 0 sg13g2_buf_1
xcode0 code0 code0_bridge vdd 0 sg13g2_buf_1
xstrobe strobe_en strobe_en_bridge vdd 0 sg13g2_buf_1
xsc sc_en sc_en_bridge vdd 0 sg13g2_buf_1
xdone done done_bridge vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(clk_ref) v(gclk) v(done) v(sc_en) v(strobe_en) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.1n 9.6u

* Find the logic threshold from the supply
meas tran supply find v(vdd) at=4.5u
let half = supply / 2

* Time done rose, and the code in reset and at the end
meas tran done_at when v(done)=$&half rise=1
let code_wave = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half) + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
meas tran code_reset find code_wave at=0.2u
meas tran code_final find code_wave at=4.95u
let done_us = done_at * 1e6
echo "code = $&code_final"
echo "done_us = $&done_us"

* Time the recalibration from recal to done
meas tran recal_start when v(done)=$&half fall=1
meas tran recal_done when v(done)=$&half rise=2
meas tran code_recal find code_wave at=9.5u
let recal_start_ns = (recal_start - 5.005u) * 1e9
let recal_us = (recal_done - 5.005u) * 1e6
echo "code_recal = $&code_recal"
echo "recal_start_ns = $&recal_start_ns"
echo "recal_us = $&recal_us"

* Check that the gated clock stopped while the reference runs on
meas tran gclk_last when v(gclk)=$&half rise=last
meas tran clk_last when v(clk_ref)=$&half rise=last
let gclk_after_done = gclk_last gt recal_done
let gclk_quiet_us = (9.6u - gclk_last) * 1e6
let clk_quiet_us = (9.6u - clk_last) * 1e6
echo "gclk_after_done = $&gclk_after_done"
echo "gclk_quiet_us = $&gclk_quiet_us"
echo "clk_quiet_us = $&clk_quiet_us"

* Count strobes, six in each search
meas tran strobe_first when v(strobe_en)=$&half rise=1
meas tran strobe_sixth when v(strobe_en)=$&half rise=6
meas tran strobe_seventh when v(strobe_en)=$&half rise=7
meas tran strobe_last when v(strobe_en)=$&half rise=last
let strobe_span_ns = (strobe_sixth - strobe_first) * 1e9
let recal_strobe_span_ns = (strobe_last - strobe_seventh) * 1e9
echo "strobe_span_ns = $&strobe_span_ns"
echo "recal_strobe_span_ns = $&recal_strobe_span_ns"
.endc

.end
