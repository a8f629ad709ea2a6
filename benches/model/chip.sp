sakgm model block runs of one chip

* run switches, changed by alterparam between analyses
* A reset after alterparam expands the netlist again in the same order, so every device keeps its
* mismatch draw. Each analysis checks that against the first operating point.
.param ramp=0 clock_run=1 clock_delay=0 strobe_start=1 strobe_stop=2

* supply through its source impedance, with on-chip decoupling
* vstart holds the supply at 0 V for 10 ns and ramps it over the next 10 ns in the start-up run
* alone.
vsupply supply_source 0 {vdd}
vstart supply_ramp supply_source pwl(0 {-ramp*vdd} 10n {-ramp*vdd} 20n 0)
rsupply supply_ramp vdd 1
cdecouple vdd 0 100p

* clock through its source impedance
* Operating points see the pulse's first level, phi2. vclock_level lifts the clock for phi1, and
* with clock_run at -1 it starts the clock in phi1.
vclock clock_pulse 0 pulse(0 {clock_run*vdd} {clock_delay} 100p 100p {0.5/fclk-100p} {1/fclk})
vclock_level clock_source clock_pulse 0
rclock clock_source clock_pad 50
xclock_buffer clk clock_pad vdd 0 sg13g2_buf_1

* core with its trim drivers
* The meter's points open rcore_on and close rcore_off and rmeter, so that only the trim string is
* left between vr and vss, with the drivers still on vdd.
xcore core_vdd 0 pbias nbias vr core_ok t0 t1 t2 t3 t4 t5 sakgm_core
rcore_on vdd core_vdd 1m
rcore_off core_vdd 0 1e12
rmeter vr meter 1e12
vmeter meter 0 0.1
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

* outputs, replica on iout0 and next-stage tails
xoutputs vdd 0 pbias 0 iout0 iout1 iout2 iout3 sakgm_outputs
xreplica vdd 0 iout0 inp inn outp outn sakgm_replica
XMload1 iout1 iout1 0 0 sg13_lv_nmos w=8u l=4u
XMload2 iout2 iout2 0 0 sg13_lv_nmos w=8u l=4u
XMload3 iout3 iout3 0 0 sg13_lv_nmos w=8u l=4u

* replica inputs at its own output level, outputs shorted for AC
* The shorting capacitors are 1 F for the AC runs alone, because in a transient they stop the
* solver at its first step.
raverage1 outp average 100k
raverage2 outn average 100k
vdrivep inp average dc 0 ac 0.5
vdriven inn average dc 0 ac 0.5 180
vshortp outp shortp 0
cshortp shortp 0 1f
vshortn outn shortn 0
cshortn shortn 0 1f

* switched-capacitor block
* strobe_en is high from strobe_start to strobe_stop. rforce ties the sense node to vforce for the
* operating points, so that the copy's current flows into it at the held level.
xsc_en sc_en vdd vdd 0 sg13g2_buf_1
xref_en ref_en vdd vdd 0 sg13g2_buf_1
vstrobe_pulse strobe_in 0 pwl(0 0 {strobe_start} 0 {strobe_start+0.1n} {vdd} {strobe_stop} {vdd} {strobe_stop+0.1n} 0)
xstrobe_en strobe_en strobe_in vdd 0 sg13g2_buf_1
xscr vdd 0 pbias vr clk sc_en ref_en strobe_en vsc_h vr_h strobe track sakgm_scr
rforce xscr.vsc force 1e12
vforce force 0 dc 0 ac 0

* comparator on the held levels
* The offset run opens rhold_p and rhold_n and drives the preamp from vcm and the two halves of the
* differential input, through 2 kOhm and 200 fF like the hold's.
rhold_p vr_h compare_p 1m
rhold_n vsc_h compare_n 1m
rdrive_p drive_p compare_p 1e12
rdrive_n drive_n compare_n 1e12
cdrive_p compare_p 0 1e-18
cdrive_n compare_n 0 1e-18
vcm cm 0 0
vdiffp drive_p cm 0
vdiffn cm drive_n 0
xpreamp vdd 0 pbias compare_p compare_n pre_p pre_n vdd track sakgm_preamp
xlatch vdd 0 pre_p pre_n strobe cmp sakgm_latch
xcmp_load cmp_loaded cmp vdd 0 sg13g2_buf_1

* Cref's size of the kit's cap_cmim, measured by AC
vcap cap_top 0 dc 0 ac 0
XCmeasure cap_top 0 cap_cmim w=36.45u l=36.45u

.option rshunt=1e12

.control
set num_threads=1
source benches/model/chip_runs.ngs

* code 32 over temperature, last, in the full pass
* Every operating point above is taken at the corner's own temperature. At ss_cold, with the
* preamp load fault of the fault stage, ngspice found no operating point at 0.9 V and -40 C once
* one at 85 C had been solved in the same session, and found it when the session had not been to
* 85 C. The temperature points therefore come after the rest. They stay in the deck, because
* ngspice ignores 'option temp' in a sourced script.
if $full_pass > 0
set code = 32
set level_now = $supply
set names = ( temp_low temp_mid temp_high )
set index = 1
foreach degrees -40 25 85
  option temp=$degrees
  set celsius = $degrees
  set point = $names[$index]
  source benches/model/chip_point.ngs
  let next = $index + 1
  set index = "$&next"
end
option temp=$corner_temp
end
.endc
.end
