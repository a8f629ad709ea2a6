sakgm sense path after an MSB code step
.param vdd=1.2 fclk=50e6 ibranch=10u istep=7.56u tstep=2u bit_cycles=24
.csparam half={vdd/2}
.csparam bit_end={tstep+(bit_cycles-2)/fclk}

* supply through its source impedance, with on-chip decoupling
* Without the decoupling the strobe edges stop the solver with 'timestep too small' at vdd.
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
cdecouple vdd 0 100p

* clock through its source impedance
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
rclock clock_source clock_pad 50
xclock_buffer clk clock_pad vdd 0 sg13g2_buf_1

* enables from the logic
xsc_en sc_en vdd vdd 0 sg13g2_buf_1
xref_en ref_en vdd vdd 0 sg13g2_buf_1
xstrobe_en strobe_en vdd vdd 0 sg13g2_buf_1

* branch current and its MSB step
* The step lands on a clock rising edge, where the logic changes the code. The drop from 10 uA to
* 7.56 uA is what a 16 LSB rise of R does to a beta multiplier (I goes as 1/R^2).
ibranch pbias 0 pwl(0 {ibranch} {tstep} {ibranch} {tstep+100p} {istep})
iresistor 0 vr pwl(0 {ibranch} {tstep} {ibranch} {tstep+100p} {istep})
xresistor vr 0 0 rppd w=1u l=35u
XMdiode1  pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
XMdiode2  pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
XMdiode3  pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
XMdiode4  pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
XMdiode5  pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
XMdiode6  pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
XMdiode7  pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
XMdiode8  pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
XMdiode9  pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
XMdiode10 pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
XMdiode11 pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
XMdiode12 pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u

* sense path with its comparator as load
xscr vdd 0 pbias vr clk sc_en ref_en strobe_en vsc_h vr_h strobe track sakgm_scr
xpreamp vdd 0 pbias vr_h vsc_h pre_p pre_n vdd track sakgm_preamp
xlatch vdd 0 pre_p pre_n strobe cmp sakgm_latch
xcmp_load cmp_buffered cmp vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vsc_h) v(vr_h) v(strobe) v(xscr.vsc)
tran 0.5n 3.7u

* held node at the bit's decision strobe, in its next to last cycle, and after settling
meas tran t_bit_end when v(strobe)=$&half rise=1 td=$&bit_end
meas tran held_bit_end find v(vsc_h) at=$&t_bit_end
meas tran t_settled when v(strobe)=$&half rise=1 td=3.6u
meas tran held_settled find v(vsc_h) at=$&t_settled
meas tran vr_settled find v(vr_h) at=$&t_settled

* One LSB moves vr - V1 by about 0.98% of V1 (vr goes as 1/R and V1 as 1/R^2).
let error = 1000*(held_bit_end - held_settled)
let v1 = 1000*held_settled
let vr_mv = 1000*vr_settled
let error_lsb = abs(error)/(0.0098*v1)
echo "held_err_mv = $&error"
echo "held_err_lsb = $&error_lsb"
echo "v1_mv = $&v1"
echo "vr_mv = $&vr_mv"
.endc
.end
