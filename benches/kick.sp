sakgm enable and hold kicks
.param vdd=1.2 fclk=50e6
* set the edge times
* Edges come 0.5 ns after a rising clock edge, as from the logic. The run starts as after
* calibration, with the enables low and the output gates connected. The copy's turn-on while held
* gets 1.5 us, because its settling time is read there.
.param t_hold=0.4005u t_cal=0.6505u t_uncal=2.2005u t_cmp_on_h=0.9005u t_ref_on_h=1.4005u t_cmp_off_h=2.9005u
.param t_ref_off_h=3.4005u t_rejoin=4.2005u t_cmp_on_c=4.8005u t_ref_on_c=5.3005u
.param t_cmp_off_c=6.1005u t_ref_off_c=6.6005u tend=7.2u
.param tr=100p
.csparam tend={tend}
.csparam t_cmp_off_h={t_cmp_off_h}
.csparam t_ref_off_h={t_ref_off_h}
.csparam t_rejoin={t_rejoin}
.csparam t_hold={t_hold}
.csparam t_cal={t_cal}
.csparam t_cmp_on_h={t_cmp_on_h}
.csparam t_ref_on_h={t_ref_on_h}
.csparam t_cmp_off_c={t_cmp_off_c}
.csparam t_cmp_on_c={t_cmp_on_c}
.csparam t_ref_off_c={t_ref_off_c}
.csparam t_ref_on_c={t_ref_on_c}
.csparam cal_volts={vdd}

* drive the supply through its source impedance
* Below 1.08 V the supply starts at 1.08 V and falls in 100 ns, because ngspice finds no operating
* point at 0.97 V, slow and cold.
vsupply vdd_source 0 pwl(0 {max(vdd, 1.08)} 100n {vdd})
rsupply vdd_source vdd 1
cdecouple vdd 0 100p

* drive the clock
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
rclock clock_source clock_pad 50
xclock_buffer clk clock_pad vdd 0 sg13g2_buf_1

* drive the enables and the hold
* sc_en follows ref_en. strobe_en stays low, because no decision is read.
vcmp cmp_source 0 pwl(0 0 {t_cmp_on_h} 0 {t_cmp_on_h+tr} {vdd} {t_cmp_off_h} {vdd} {t_cmp_off_h+tr} 0
+ {t_cmp_on_c} 0 {t_cmp_on_c+tr} {vdd} {t_cmp_off_c} {vdd} {t_cmp_off_c+tr} 0)
vref ref_source 0 pwl(0 0 {t_ref_on_h} 0 {t_ref_on_h+tr} {vdd} {t_ref_off_h} {vdd} {t_ref_off_h+tr} 0
+ {t_ref_on_c} 0 {t_ref_on_c+tr} {vdd} {t_ref_off_c} {vdd} {t_ref_off_c+tr} 0)
vhold hold_source 0 pwl(0 0 {t_hold} 0 {t_hold+tr} {vdd} {t_rejoin} {vdd} {t_rejoin+tr} 0)
rcmp cmp_source cmp_in 1k
rref ref_source ref_in 1k
rhold hold_source hold_in 1k
xcmp_en cmp_en cmp_in vdd 0 sg13g2_buf_1
xref_en ref_en ref_in vdd 0 sg13g2_buf_1
xsc_en sc_en ref_in vdd 0 sg13g2_buf_1
xbias_hold bias_hold hold_in vdd 0 sg13g2_buf_1
xstrobe_en strobe_en 0 vdd 0 sg13g2_buf_1

* set code 32
xtrim_drive0 t0 0 vdd 0 sg13g2_inv_1
xtrim_drive1 t1 0 vdd 0 sg13g2_inv_1
xtrim_drive2 t2 0 vdd 0 sg13g2_inv_1
xtrim_drive3 t3 0 vdd 0 sg13g2_inv_1
xtrim_drive4 t4 0 vdd 0 sg13g2_inv_1
xtrim_drive5 t5 vdd vdd 0 sg13g2_inv_1

* load the outputs with next-stage tail diodes
xcore vdd 0 pbias nbias vr core_ok t0 t1 t2 t3 t4 t5 sakgm_core
xcore_ok_load core_ok_loaded core_ok vdd 0 sg13g2_buf_1
xoutputs vdd 0 pbias bias_hold iout0 iout1 iout2 iout3 sakgm_outputs
vmon0 iout0 iout0_load 0
xtail0 iout0_load iout0_load 0 0 sg13_lv_nmos w=24u l=8u
xtail1 iout1 iout1 0 0 sg13_lv_nmos w=24u l=8u
xtail2 iout2 iout2 0 0 sg13_lv_nmos w=24u l=8u
xtail3 iout3 iout3 0 0 sg13_lv_nmos w=24u l=8u

* add the comparison branches
xscr vdd 0 pbias vr clk sc_en ref_en strobe_en vsc_h vr_h strobe track sakgm_scr
xpreamp vdd 0 pbias vr_h vsc_h pre_p pre_n cmp_en track sakgm_preamp
xlatch vdd 0 pre_p pre_n strobe cmp sakgm_latch
xcmp_load cmp_buffered cmp vdd 0 sg13g2_buf_1

* calibrate the held node's charge
* A 10 fF step of vdd in the quiet hold puts a known charge on the held gates, so the hold
* switch's step converts to charge without an estimate of the held capacitance. The step is taken
* back while no figure is read, because the charge left on the held gates would show at the rejoin.
vcal cal_source 0 pwl(0 0 {t_cal} 0 {t_cal+tr} {vdd} {t_uncal} {vdd} {t_uncal+tr} 0)
ccal cal_source xoutputs.pbias_out 10f

.option klu

* guide the operating point
* Without it ngspice found no operating point at ss_cold once the pass switches were complementary.
.nodeset v(pbias)={vdd-0.5} v(nbias)=0.4 v(xscr.copy_gate)={vdd} v(xpreamp.tail_gate)={vdd}
.control
set num_threads=1
save v(pbias) v(xoutputs.pbias_out) i(vmon0) v(ref_en)
+ @n.xscr.xmcopy1.nsg13_lv_pmos[ids] @n.xscr.xmcopy2.nsg13_lv_pmos[ids] @n.xscr.xmcopy3.nsg13_lv_pmos[ids]
+ @n.xscr.xmcopy4.nsg13_lv_pmos[ids] @n.xscr.xmcopy5.nsg13_lv_pmos[ids] @n.xscr.xmcopy6.nsg13_lv_pmos[ids]
+ @n.xscr.xmcopy7.nsg13_lv_pmos[ids] @n.xscr.xmcopy8.nsg13_lv_pmos[ids] @n.xscr.xmcopy9.nsg13_lv_pmos[ids]
+ @n.xscr.xmcopy10.nsg13_lv_pmos[ids] @n.xscr.xmcopy11.nsg13_lv_pmos[ids]
tran 0.5n $&tend

let iout = i(vmon0)
let copy = @n.xscr.xmcopy1.nsg13_lv_pmos[ids] + @n.xscr.xmcopy2.nsg13_lv_pmos[ids]
+ + @n.xscr.xmcopy3.nsg13_lv_pmos[ids] + @n.xscr.xmcopy4.nsg13_lv_pmos[ids]
+ + @n.xscr.xmcopy5.nsg13_lv_pmos[ids] + @n.xscr.xmcopy6.nsg13_lv_pmos[ids]
+ + @n.xscr.xmcopy7.nsg13_lv_pmos[ids] + @n.xscr.xmcopy8.nsg13_lv_pmos[ids]
+ + @n.xscr.xmcopy9.nsg13_lv_pmos[ids] + @n.xscr.xmcopy10.nsg13_lv_pmos[ids]
+ + @n.xscr.xmcopy11.nsg13_lv_pmos[ids]
let held = v(xoutputs.pbias_out)

* read iout0's largest change after each edge
* Each clock cycle's mean is taken against the mean of the 100 ns before the edge, over a window that
* ends before the next edge, so the displacement spikes of the switch edges and the sense node's
* ripple are not read as a change of the output current.
set names = ( hold_rise cmp_on_held ref_on_held cmp_off_held ref_off_held rejoin cmp_on_conn ref_on_conn cmp_off_conn ref_off_conn )
set times = ( $&t_hold $&t_cmp_on_h $&t_ref_on_h $&t_cmp_off_h $&t_ref_off_h $&t_rejoin $&t_cmp_on_c $&t_ref_on_c $&t_cmp_off_c $&t_ref_off_c )
set windows = ( 12 25 25 25 25 30 25 30 25 25 )
let cycle = 1/50e6
let k = 1
foreach name $names
  set edge = $times[$&k]
  set count = $windows[$&k]
  let t_before = $edge - 100n
  meas tran before avg iout from=$&t_before to=$edge
  let change = 0
  let n = 0
  while n lt $count
    let t_from = $edge + n*cycle
    let t_to = t_from + cycle
    meas tran cycle_mean avg iout from=$&t_from to=$&t_to
    if abs(cycle_mean/before - 1) gt abs(change)
      let change = cycle_mean/before - 1
    end
    let n = n + 1
  end
  let change = 100*change
  echo "iout0_{$name}_pct = $&change"
  let k = k + 1
end

* read the peak kicks on pbias
set names = ( pre_on copy_on pre_off copy_off )
set times = ( $&t_cmp_on_h $&t_ref_on_h $&t_cmp_off_h $&t_ref_off_h )
let k = 1
foreach name $names
  set edge = $times[$&k]
  let t_before = $edge - 100n
  let t_after = $edge + 0.5u
  meas tran before avg v(pbias) from=$&t_before to=$edge
  meas tran highest max v(pbias) from=$edge to=$&t_after
  meas tran lowest min v(pbias) from=$edge to=$&t_after
  let change = 1000*(highest - before)
  if abs(lowest - before) gt abs(highest - before)
    let change = 1000*(lowest - before)
  end
  echo "kick_{$name}_mv = $&change"
  let k = k + 1
end

* time pbias's settling after the copy turns on
* Each clock cycle's mean is compared with the settled mean, so the sense node's ripple through the
* copy's drain is not read as settling. The figure is the end of the last cycle more than 0.1 mV away.
let t_final = $&t_cmp_off_h - 200n
meas tran settled avg v(pbias) from=$&t_final to=$&t_cmp_off_h
let cycles = floor(($&t_final - $&t_ref_on_h)/cycle)
let n = 0
let last_out = -1
while n lt cycles
  let t_from = $&t_ref_on_h + n*cycle
  let t_to = t_from + cycle
  meas tran cycle_mean avg v(pbias) from=$&t_from to=$&t_to
  if abs(cycle_mean - settled) gt 1e-4
    let last_out = n
  end
  let n = n + 1
end
let settle_us = 1e6*(last_out + 1)*cycle
echo "copy_settle_us = $&settle_us"
let settle_cycles = last_out + 1
echo "copy_settle_cycles = $&settle_cycles"

* average the copy's current with ref_en low
let t_from = $&t_ref_off_h + 0.1u
let t_to = t_from + 0.6u
meas tran copy_mean avg copy from=$&t_from to=$&t_to
let copy_ua = 1e6*abs(copy_mean)
echo "copy_ua = $&copy_ua"

* read the hold switch's step
* The branches are off, so the switch is the only edge.
let t_from = $&t_hold - 200n
meas tran iout_before avg iout from=$&t_from to=$&t_hold
meas tran held_before avg held from=$&t_from to=$&t_hold
let t_from = $&t_hold + 50n
let t_to = $&t_hold + 250n
meas tran iout_after avg iout from=$&t_from to=$&t_to
meas tran held_after avg held from=$&t_from to=$&t_to
let hold_step_pct = 100*(iout_after/iout_before - 1)
let held_step = held_after - held_before

* read the calibration step
let t_from = $&t_cal - 100n
meas tran cal_before avg held from=$&t_from to=$&t_cal
let t_from = $&t_cal + 50n
let t_to = $&t_cal + 250n
meas tran cal_after avg held from=$&t_from to=$&t_to
let cal_step = cal_after - cal_before
let hold_charge_fc = 10*$&cal_volts*held_step/cal_step
let held_mv = 1000*held_step
let held_pf = 1e-2*$&cal_volts/cal_step
echo "progress: held node step $&held_mv mV, held capacitance $&held_pf pF"
echo "hold_step_pct = $&hold_step_pct"
echo "hold_charge_fc = $&hold_charge_fc"
rusage totiter traniter tranpoints time
.endc
.end
