* core, outputs and replica for trim searches

* supply through its source impedance
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1

* core with its trim drivers
* vcode0 to vcode5 hold the code bits, altered by the trim search.
xcore vdd 0 pbias nbias vr core_ok t0 t1 t2 t3 t4 t5 sakgm_core
xtrim_drive0 t0 code_in0 vdd 0 sg13g2_inv_1
xtrim_drive1 t1 code_in1 vdd 0 sg13g2_inv_1
xtrim_drive2 t2 code_in2 vdd 0 sg13g2_inv_1
xtrim_drive3 t3 code_in3 vdd 0 sg13g2_inv_1
xtrim_drive4 t4 code_in4 vdd 0 sg13g2_inv_1
xtrim_drive5 t5 code_in5 vdd 0 sg13g2_inv_1
vcode0 code_in0 0 0
vcode1 code_in1 0 0
vcode2 code_in2 0 0
vcode3 code_in3 0 0
vcode4 code_in4 0 0
vcode5 code_in5 0 {vdd}
xcore_ok_load core_ok_loaded core_ok vdd 0 sg13g2_buf_1

* outputs with current monitors
xoutputs vdd 0 pbias 0 iout0_pin iout1_pin iout2_pin iout3_pin sakgm_outputs
vmon0 iout0_pin iout0 0
vmon1 iout1_pin iout1 0
vmon2 iout2_pin iout2 0
vmon3 iout3_pin iout3 0

* replica on iout0
* The input sources are set to the replica's own output level by inputs_at_output.ngs, as in a CML chain.
xreplica vdd 0 iout0 inp inn outp outn sakgm_replica
vdrive_p inp 0 dc 0.8 ac 0.5
vdrive_n inn 0 dc 0.8 ac -0.5

* next-stage tail diodes
XMload1 iout1 iout1 0 0 sg13_lv_nmos w=8u l=4u
XMload2 iout2 iout2 0 0 sg13_lv_nmos w=8u l=4u
XMload3 iout3 iout3 0 0 sg13_lv_nmos w=8u l=4u

* copy branch of sakgm_scr at the sense level
* The trim search reads the copy's current here, with its drain held near the 0.1 V of the sense node.
XMcopy copy pbias vdd vdd sg13_lv_pmos w=44u l=4u ng=11
vsense copy 0 0.1

* reference capacitor, measured by AC
vcap cap_top 0 dc 0 ac 0
XCmeasure cap_top 0 cap_cmim w=36.45u l=36.45u
