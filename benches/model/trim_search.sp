sakgm static trim search on the transistors

* supply through its source impedance, with on-chip decoupling
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
cdecouple vdd 0 100p

* clock through its source impedance
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
rclock clock_source clock_pad 50
xclock_buffer clk clock_pad vdd 0 sg13g2_buf_1

* core with its trim drivers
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

* enables from the logic
xsc_en sc_en vdd vdd 0 sg13g2_buf_1
xref_en ref_en vdd vdd 0 sg13g2_buf_1
xstrobe_en strobe_en vdd vdd 0 sg13g2_buf_1

* sense path and comparator
xscr vdd 0 pbias vr clk sc_en ref_en strobe_en vsc_h vr_h strobe track sakgm_scr
xpreamp vdd 0 pbias vr_h vsc_h pre_p pre_n vdd track sakgm_preamp
xlatch vdd 0 pre_p pre_n strobe cmp sakgm_latch
xcmp_load cmp_loaded cmp vdd 0 sg13g2_buf_1

* outputs, replica on iout0 and next-stage tails
xoutputs vdd 0 pbias 0 iout0 iout1 iout2 iout3 sakgm_outputs
xreplica vdd 0 iout0 inp inn outp outn sakgm_replica
XMload1 iout1 iout1 0 0 sg13_lv_nmos w=8u l=4u
XMload2 iout2 iout2 0 0 sg13_lv_nmos w=8u l=4u
XMload3 iout3 iout3 0 0 sg13_lv_nmos w=8u l=4u

* replica inputs at its own output level, outputs shorted for AC
* The shorting capacitors are set to 1 F only for the AC run, because in the transient they stop
* the solver at its first step.
raverage1 outp average 100k
raverage2 outn average 100k
vdrivep inp average dc 0 ac 0.5
vdriven inn average dc 0 ac 0.5 180
vshortp outp shortp 0
cshortp shortp 0 1f
vshortn outn shortn 0
cshortn shortn 0 1f

.control
set num_threads=1
save v(cmp) v(vsc_h) v(vr_h) v(strobe)
set supply = "$&supply_start"
let half_level = $&supply_start/2
set half_supply = "$&half_level"
* decide six bits from code 32
* Each trial code runs 15 clock cycles, enough for the sense node to settle from its start, and
* the latch's output after the 15th strobe is the decision.
set code = 0
foreach weight 32 16 8 4 2 1
  let trial_value = $code + $weight
  set trial = "$&trial_value"
  foreach k 0 1 2 3 4 5
    let level = (floor($trial/2^$k) - 2*floor($trial/2^($k+1)))*$supply
    alter vcode$k dc = $&level
  end
  tran 0.2n 305n
  meas tran t_strobe when v(strobe)=$half_supply rise=15
  meas tran held_sense find v(vsc_h) at=t_strobe
  meas tran held_vr find v(vr_h) at=t_strobe
  let split = 1e3*(held_vr - held_sense)
  let decision = v(cmp)[length(v(cmp)) - 1]
  if decision < $half_supply
    set code = $trial
  end
  echo "progress: trial $trial, held vr - held sense $&split mV, comparator $&decision V, code $code"
  destroy all
end

* replica transconductance at the final code
foreach k 0 1 2 3 4 5
  let level = (floor($code/2^$k) - 2*floor($code/2^($k+1)))*$supply
  alter vcode$k dc = $&level
end
delete all
save all
alter cshortp = 1
alter cshortn = 1
ac lin 1 1e3 1e3
let gm_final = 1e6*real(i(vshortp) - i(vshortn))
echo "code_transistors = $code"
echo "gm_transistors_us = $&gm_final"
.endc
.end
