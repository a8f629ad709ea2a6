* whole circuit with its loads for the calibration benches
.csparam fclk={fclk}
.csparam vdd_half={vdd/2}
.csparam vdd_crossing={crossing}
.csparam tend={tend}
.csparam t_step={t_step}
.csparam t_recal={t_recal}
.csparam recal_run={recal_run}
.csparam cap_from={tramp+0.2u}
.csparam cap_to={tramp+0.8u}

* solver
* ngspice drops trtol from 7 to 1 for the whole circuit once an XSPICE device is present, which
* doubles the time steps of these runs. xtrtol restores the default, and KLU factors the matrix in
* under a third of Sparse's time (design notes, Whole-circuit runs held to small time steps, and
* Solver options on the recalibration runs).
.option klu
.control
set xtrtol=7
.endc

* stage supply
* The replica and the diode loads stand for the receiver stages and have their own supply, so the
* IP's supply current excludes the outputs.
vstage stage_source 0 pwl(0 0 {tramp} {vdd})
rstage stage_source vdd_stage 1

* clock through its source impedance
* vclock gives n_step cycles at fclk. vclock_recal runs at about fclk_recal from the first of its
* own period's multiples after the step, so that a deck can move the clock in an idle frame before
* a recalibration. It starts there and not at time zero, because its edges during the power-up
* search, though masked, were breakpoints that held the solver to short steps.
* Both clocks' periods, edges and starts are whole multiples of 2^-37 s (about 7 ps). Runs stopped
* with 'timestep too small' at fixed points of the recalibration with a period of 1/(52.5 MHz) at
* ff_hot, under KLU and Sparse and every other option tried, and with multiples of 2^-36 s at
* ss_cold, and ran through at every corner with this grid. cal_low at ss_cold later stopped the same
* way during its power-up search at 3.84 us, on the 50 MHz clock of 100 ps edges, and ran through
* with that clock on the grid too. The cause was not found (design notes, Solver options on the
* recalibration runs).
.param clock_unit={1/137438953472}
.param clock_period_units={floor(1/(fclk*clock_unit)+0.5)}
.param clock_edge={14*clock_unit} clock_period={clock_period_units*clock_unit}
.param clock_width={(floor(clock_period_units/2)-28)*clock_unit}
.param recal_period_units={floor(1/(fclk_recal*clock_unit)+0.5)}
.param recal_edge={14*clock_unit} recal_period={recal_period_units*clock_unit}
.param recal_width={(floor(recal_period_units/2)-28)*clock_unit}
.csparam fclk_recal={1/recal_period}
vclock clock_source clock_recal pulse(0 {vdd} 0 {clock_edge} {clock_edge} {clock_width} {clock_period} {n_step})
.param recal_start={(floor(t_step/recal_period)+1)*recal_period}
vclock_recal clock_recal 0 pulse(0 {vdd} {recal_start} {recal_edge} {recal_edge} {recal_width} {recal_period})
rclock clock_source clk 50

* recalibration request from the host, ten cycles long
vrecal recal_source 0 pwl(0 0 {t_recal} 0 {t_recal+100p} {vdd} {t_recal+10/fclk_recal} {vdd} {t_recal+10/fclk_recal+100p} 0)
rrecal recal_source recal 1k

* sakgm
xsakgm vdd 0 clk rst_n recal iout0_pin iout1_pin iout2_pin iout3_pin code0 code1 code2 code3 code4 code5 done sakgm_top

* output current monitors
vmon0 iout0_pin iout0 0
vmon1 iout1_pin iout1 0
vmon2 iout2_pin iout2 0
vmon3 iout3_pin iout3 0

* replica on iout0
* Its inputs sit at its own output level through 100 kOhm rppd resistors, as in a CML chain.
xreplica vdd_stage 0 iout0 inp inn outp outn sakgm_replica
xbias_p outp mid 0 rppd w=0.5u l=190u
xbias_n outn mid 0 rppd w=0.5u l=190u
xinput_p mid inp 0 rppd w=0.5u l=190u
xinput_n mid inn 0 rppd w=0.5u l=190u

* next-stage tail diodes on iout1 to iout3
XMload1 iout1 iout1 0 0 sg13_lv_nmos w=8u l=4u
XMload2 iout2 iout2 0 0 sg13_lv_nmos w=8u l=4u
XMload3 iout3 iout3 0 0 sg13_lv_nmos w=8u l=4u

* reference capacitor measured in this run
vcap_ramp cap_ramp 0 pwl(0 0 {tramp} 0 {tramp+1u} 1)
XCmeasure cap_ramp 0 cap_cmim w=36.45u l=36.45u

* logic load on done
xdone_load done_loaded done vdd 0 sg13g2_buf_1
