sakgm model block run of the held sense voltage

* supply through its source impedance, with on-chip decoupling
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
cdecouple vdd 0 100p

* clock through its source impedance
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
rclock clock_source clock_pad 50
xclock_buffer clk clock_pad vdd 0 sg13g2_buf_1

* core at the code under test
xcore vdd 0 pbias nbias vr core_ok t0 t1 t2 t3 t4 t5 sakgm_core
xtrim_drive0 t0 code_in0 vdd 0 sg13g2_inv_1
xtrim_drive1 t1 code_in1 vdd 0 sg13g2_inv_1
xtrim_drive2 t2 code_in2 vdd 0 sg13g2_inv_1
xtrim_drive3 t3 code_in3 vdd 0 sg13g2_inv_1
xtrim_drive4 t4 code_in4 vdd 0 sg13g2_inv_1
xtrim_drive5 t5 code_in5 vdd 0 sg13g2_inv_1
vcode0 code_in0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1 code_in1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code_in2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code_in3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code_in4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode5 code_in5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
xcore_ok_load core_ok_loaded core_ok vdd 0 sg13g2_buf_1

* enables from the logic, with strobe_en high for one cycle, the strobe_cycle-th
* A strobe in every cycle kicks the hold capacitors back into vr and the sense node and moves
* their difference by about 0.8 mV, where the search strobes once a bit.
xsc_en sc_en vdd vdd 0 sg13g2_buf_1
xref_en ref_en vdd vdd 0 sg13g2_buf_1
vstrobe_pulse strobe_in 0 pwl(0 0 {(strobe_cycle-1)/fclk+0.2n} 0 {(strobe_cycle-1)/fclk+0.3n} {vdd} {strobe_cycle/fclk+0.2n} {vdd} {strobe_cycle/fclk+0.3n} 0)
.csparam sense_stop={strobe_cycle/fclk+5n}
xstrobe_en strobe_en strobe_in vdd 0 sg13g2_buf_1

* sense path with its comparator as load
xscr vdd 0 pbias vr clk sc_en ref_en strobe_en vsc_h vr_h strobe track sakgm_scr
xpreamp vdd 0 pbias vr_h vsc_h pre_p pre_n vdd track sakgm_preamp
xlatch vdd 0 pre_p pre_n strobe cmp sakgm_latch
xcmp_load cmp_loaded cmp vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vsc_h) v(vr_h) v(vr) v(strobe) v(clk) v(cmp)
tran 0.5n $&sense_stop

* held levels at the strobe, and vr over the cycle before it
let half = $&supply_start/2
meas tran t_strobe when v(strobe)=$&half rise=1
meas tran held_sense find v(vsc_h) at=$&t_strobe
meas tran held_vr find v(vr_h) at=$&t_strobe
let cycle_start = t_strobe - 20n
meas tran vr_mean avg v(vr) from=$&cycle_start to=$&t_strobe
let pedestal = held_vr - vr_mean
echo "held_sense = $&held_sense"
echo "ped_r = $&pedestal"
echo "vr_mean = $&vr_mean"
let decision = v(cmp)[length(v(cmp)) - 1]
echo "progress: held sense $&held_sense V, held vr $&held_vr V at the strobe, latch $&decision V"
.endc
.end
