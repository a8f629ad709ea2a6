* sakgm top level

* co-simulation and bridge models
* Every delay is 10 ps, because the XSPICE defaults of 1 ns would shift each clock edge that passes
* through a bridge. vlnggen keeps the RTL's port order and enters a bus MSB first.
.model sakgm_sar_cosim d_cosim simulation="$ROOT/build/sar/sakgm_sar.so" delay=10p
.model sakgm_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sakgm_from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.subckt sakgm_top vdd vss clk rst_n recal iout0 iout1 iout2 iout3 code0 code1 code2 code3 code4 code5 done

* clock input
xclock_buffer clk_core clk vdd vss sg13g2_buf_1

* bias core and outputs
xcore vdd vss pbias nbias vr core_ok t0 t1 t2 t3 t4 t5 sakgm_core
xoutputs vdd vss pbias bias_hold iout0 iout1 iout2 iout3 sakgm_outputs

* calibration path
xscr vdd vss pbias vr clk_core sc_en ref_en strobe_en vsc_h vr_h strobe track sakgm_scr
xpreamp vdd vss pbias vr_h vsc_h pre_p pre_n cmp_en track sakgm_preamp
xlatch vdd vss pre_p pre_n strobe cmp sakgm_latch

* logic clock gate
* The gate closes once done rises, so the search logic draws no clock power after calibration. The
* clock buffer, the gate's clock input and the recal synchroniser still toggle.
xclock_gate sar_clk clk_core clk_en vdd vss sg13g2_lgcp_1

* trim switch drivers
xtrim_drive0 t0 code_d0 vdd vss sg13g2_inv_1
xtrim_drive1 t1 code_d1 vdd vss sg13g2_inv_1
xtrim_drive2 t2 code_d2 vdd vss sg13g2_inv_1
xtrim_drive3 t3 code_d3 vdd vss sg13g2_inv_1
xtrim_drive4 t4 code_d4 vdd vss sg13g2_inv_1
xtrim_drive5 t5 code_d5 vdd vss sg13g2_inv_1

* test outputs
xcode_out0 code0 code_d0 vdd vss sg13g2_buf_1
xcode_out1 code1 code_d1 vdd vss sg13g2_buf_1
xcode_out2 code2 code_d2 vdd vss sg13g2_buf_1
xcode_out3 code3 code_d3 vdd vss sg13g2_buf_1
xcode_out4 code4 code_d4 vdd vss sg13g2_buf_1
xcode_out5 code5 code_d5 vdd vss sg13g2_buf_1
xdone_out done done_d vdd vss sg13g2_buf_1

* enable drivers
xsc_en_drive sc_en sc_en_d vdd vss sg13g2_buf_1
xref_en_drive ref_en ref_en_d vdd vss sg13g2_buf_1
xcmp_en_drive cmp_en cmp_en_d vdd vss sg13g2_buf_1
xstrobe_en_drive strobe_en strobe_en_d vdd vss sg13g2_buf_1
xclk_en_drive clk_en clk_en_d vdd vss sg13g2_buf_1
xbias_hold_drive bias_hold bias_hold_d vdd vss sg13g2_buf_1

* logic inputs
xrst_buffer rst_n_core rst_n vdd vss sg13g2_buf_1
xrecal_buffer recal_core recal vdd vss sg13g2_buf_1
xcore_ok_buffer core_ok_core core_ok vdd vss sg13g2_buf_1

* recal synchroniser
* The two flops are the kit's own and run on the free clock, so that their clock power shows in
* the supply current. d_cosim holds the gated search alone.
xrecal_sync0 recal_meta recal_meta_n clk_core recal_core rst_n_core vdd vss sg13g2_dfrbp_1
xrecal_sync1 recal_sync recal_sync_n clk_core recal_meta rst_n_core vdd vss sg13g2_dfrbp_1

* SAR logic
abridge_in [sar_clk rst_n_core recal_sync cmp core_ok_core] [d_clk d_rst_n d_recal_sync d_cmp d_core_ok] sakgm_to_logic
asar [d_clk d_rst_n d_recal_sync d_cmp d_core_ok]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_strobe_en d_sc_en d_cmp_en d_ref_en d_done d_clk_en d_bias_hold]
+ sakgm_sar_cosim
abridge_out [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_strobe_en d_sc_en d_cmp_en d_ref_en d_done d_clk_en d_bias_hold]
+ [code_d5 code_d4 code_d3 code_d2 code_d1 code_d0 strobe_en_d sc_en_d cmp_en_d ref_en_d done_d clk_en_d bias_hold_d]
+ sakgm_from_logic

* estimated wire loads
cwire_sar_clk sar_clk vss 20f
cwire_clk clk_core vss 20f
.ends sakgm_top
