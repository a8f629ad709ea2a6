sakgm model block run of the core's start-up

* supply ramp of 10 ns through its source impedance
vsupply supply 0 pwl(0 0 10n 0 20n {vdd})
rsupply supply vdd 1

* core at code 32 with its output load
xcore vdd 0 pbias nbias vr core_ok t0 t1 t2 t3 t4 t5 sakgm_core
xtrim_drive0 t0 0 vdd 0 sg13g2_inv_1
xtrim_drive1 t1 0 vdd 0 sg13g2_inv_1
xtrim_drive2 t2 0 vdd 0 sg13g2_inv_1
xtrim_drive3 t3 0 vdd 0 sg13g2_inv_1
xtrim_drive4 t4 0 vdd 0 sg13g2_inv_1
xtrim_drive5 t5 vdd vdd 0 sg13g2_inv_1
xcore_ok_load core_ok_loaded core_ok vdd 0 sg13g2_buf_1
xoutputs vdd 0 pbias 0 iout0 iout1 iout2 iout3 sakgm_outputs
XMload0 iout0 iout0 0 0 sg13_lv_nmos w=8u l=4u
XMload1 iout1 iout1 0 0 sg13_lv_nmos w=8u l=4u
XMload2 iout2 iout2 0 0 sg13_lv_nmos w=8u l=4u
XMload3 iout3 iout3 0 0 sg13_lv_nmos w=8u l=4u

.control
set num_threads=1
save v(vdd) v(core_ok_loaded)
tran 0.5n 0.6u
let level = $&supply_start
meas tran t90 when v(vdd)=$&level*0.9 rise=1
let ok_margin = v(core_ok_loaded) - 0.5*v(vdd)
meas tran t_ok when ok_margin=0 rise=last
let startup = 1e9*(t_ok - t90)
echo "startup_ns = $&startup"
.endc
.end
