sakgm held sense error after the first decisions' code steps
.param vdd=1.2 fclk=50e6 first_bit=16 second_bit=24 third_bit=20
.param tstep1=1.2u tstep2=2.1u tstep3=3.0u tstep4=3.9u tend=4.8u
.csparam half={vdd/2}
.csparam tstep1={tstep1}
.csparam tstep2={tstep2}
.csparam tstep3={tstep3}
.csparam tstep4={tstep4}
.csparam tend={tend}
.csparam second_strobe={(second_bit-2)/fclk}
.csparam third_strobe={(third_bit-2)/fclk}

* supply through its source impedance, with on-chip decoupling
* Below 1.08 V it starts at 1.08 V and falls to the corner's supply in 100 ns, because ngspice finds
* no operating point with the supply fixed at 0.97 V at slow process and -40 C (design notes,
* Operating point lost at 0.97 V). A ramp from zero stopped the solver with 'timestep too small'
* at tt. The core has settled long before bias_hold rises.
vsupply vdd_source 0 pwl(0 {max(vdd, 1.08)} 100n {vdd})
rsupply vdd_source vdd 1
cdecouple vdd 0 100p

* clock through its source impedance
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
rclock clock_source clock_pad 50
xclock_buffer clk clock_pad vdd 0 sg13g2_buf_1

* enables from the logic
* bias_hold rises one bit before the first step, where the search starts.
vhold hold_source 0 pwl(0 0 {tstep1-first_bit/fclk} 0 {tstep1-first_bit/fclk+100p} {vdd})
rhold hold_source hold_in 1k
xbias_hold bias_hold hold_in vdd 0 sg13g2_buf_1
xsc_en sc_en vdd vdd 0 sg13g2_buf_1
xref_en ref_en vdd vdd 0 sg13g2_buf_1
xstrobe_en strobe_en vdd vdd 0 sg13g2_buf_1

* code sequence 32, 48, 40, 32, 16
* Each step lands on a rising clock edge, where the logic moves the code. Each code is held at
* least 0.9 us, about nine time constants of the core, so that the last strobe before the next
* step reads the settled value.
vcode3 code_source3 0 pwl(0 0 {tstep2} 0 {tstep2+100p} {vdd} {tstep3} {vdd} {tstep3+100p} 0)
vcode4 code_source4 0 pwl(0 0 {tstep1} 0 {tstep1+100p} {vdd} {tstep2} {vdd} {tstep2+100p} 0 {tstep4} 0 {tstep4+100p} {vdd})
vcode5 code_source5 0 pwl(0 {vdd} {tstep4} {vdd} {tstep4+100p} 0)
rcode3 code_source3 code3 1k
rcode4 code_source4 code4 1k
rcode5 code_source5 code5 1k

* trim switch drivers as at the top level
xtrim_drive0 t0 0 vdd 0 sg13g2_inv_1
xtrim_drive1 t1 0 vdd 0 sg13g2_inv_1
xtrim_drive2 t2 0 vdd 0 sg13g2_inv_1
xtrim_drive3 t3 code3 vdd 0 sg13g2_inv_1
xtrim_drive4 t4 code4 vdd 0 sg13g2_inv_1
xtrim_drive5 t5 code5 vdd 0 sg13g2_inv_1

* core with its outputs loaded by next-stage tail diodes
xcore vdd 0 pbias nbias vr core_ok t0 t1 t2 t3 t4 t5 sakgm_core
xcore_ok_load core_ok_loaded core_ok vdd 0 sg13g2_buf_1
xoutputs vdd 0 pbias bias_hold iout0 iout1 iout2 iout3 sakgm_outputs
xtail0 iout0 iout0 0 0 sg13_lv_nmos w=24u l=8u
xtail1 iout1 iout1 0 0 sg13_lv_nmos w=24u l=8u
xtail2 iout2 iout2 0 0 sg13_lv_nmos w=24u l=8u
xtail3 iout3 iout3 0 0 sg13_lv_nmos w=24u l=8u

* sense path with its comparator as load
xscr vdd 0 pbias vr clk sc_en ref_en strobe_en vsc_h vr_h strobe track sakgm_scr
xpreamp vdd 0 pbias vr_h vsc_h pre_p pre_n vdd track sakgm_preamp
xlatch vdd 0 pre_p pre_n strobe cmp sakgm_latch
xcmp_load cmp_buffered cmp vdd 0 sg13g2_buf_1

* KLU factors the matrix faster than Sparse: 199 against 230 CPU seconds over the first 1.5 us at
* tt with a 2 ns print step, the runs side by side, and the same held errors to six digits at
* every corner (design notes, Run time of the calibration decks with the recalibration).
.option klu

.control
set num_threads=1
save v(vsc_h) v(vr_h) v(strobe) v(vdd)
tran 0.5n $&tend

* held difference at a strobe
* The comparator sees vr_h - vsc_h. Each step is read at the strobe of the next decision, in the
* cycle before the last of the bit that the logic gives it (24 cycles after the first decision, 20
* after the second), and against the last strobe before the following step, where it has settled.
let difference = v(vr_h) - v(vsc_h)
let before_32 = $&tstep1 - 20n
let next_48 = $&tstep1 + $&second_strobe
let before_40 = $&tstep2 - 20n
let next_40 = $&tstep2 + $&third_strobe
let settled_40 = $&tstep3 - 20n
let before_16 = $&tstep4 - 20n
let next_16 = $&tstep4 + $&second_strobe
let settled_16 = $&tend - 20n
meas tran t_32_settled when v(strobe)=$&half rise=1 td=$&before_32
meas tran t_48_next when v(strobe)=$&half rise=1 td=$&next_48
meas tran t_48_settled when v(strobe)=$&half rise=1 td=$&before_40
meas tran t_40_next when v(strobe)=$&half rise=1 td=$&next_40
meas tran t_40_settled when v(strobe)=$&half rise=1 td=$&settled_40
meas tran t_32_again when v(strobe)=$&half rise=1 td=$&before_16
meas tran t_16_next when v(strobe)=$&half rise=1 td=$&next_16
meas tran t_16_settled when v(strobe)=$&half rise=1 td=$&settled_16
meas tran d_32_settled find difference at=$&t_32_settled
meas tran d_48_next find difference at=$&t_48_next
meas tran d_48_settled find difference at=$&t_48_settled
meas tran d_40_next find difference at=$&t_40_next
meas tran d_40_settled find difference at=$&t_40_settled
meas tran d_16_next find difference at=$&t_16_next
meas tran d_16_settled find difference at=$&t_16_settled
meas tran d_32_again find difference at=$&t_32_again

* error in LSB of the held difference
* One LSB is the settled difference's change per code between the two codes of each step.
let lsb_up = abs(d_48_settled - d_32_settled)/16
let lsb_mid = abs(d_40_settled - d_48_settled)/8
let lsb_down = abs(d_16_settled - d_32_again)/16
let error_32_48 = abs(d_48_next - d_48_settled)/lsb_up
let error_48_40 = abs(d_40_next - d_40_settled)/lsb_mid
let error_32_16 = abs(d_16_next - d_16_settled)/lsb_down
let worst = error_32_48
if error_48_40 gt worst
  let worst = error_48_40
end
if error_32_16 gt worst
  let worst = error_32_16
end
let lsb_mv = 1000*lsb_up
echo "progress: difference at 32 $&d_32_settled V, at 48 $&d_48_settled V, at 40 $&d_40_settled V, at 16 $&d_16_settled V"
echo "lsb_mv = $&lsb_mv"
echo "err_32_48_lsb = $&error_32_48"
echo "err_48_40_lsb = $&error_48_40"
echo "err_32_16_lsb = $&error_32_16"
echo "held_err_lsb = $&worst"
.endc
.end
