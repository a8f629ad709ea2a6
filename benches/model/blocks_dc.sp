sakgm model block runs on operating points

* supply through its source impedance
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1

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

* outputs, replica on iout0 and next-stage tails
xoutputs vdd 0 pbias 0 iout0 iout1 iout2 iout3 sakgm_outputs
xreplica vdd 0 iout0 inp inn outp outn sakgm_replica
XMload1 iout1 iout1 0 0 sg13_lv_nmos w=8u l=4u
XMload2 iout2 iout2 0 0 sg13_lv_nmos w=8u l=4u
XMload3 iout3 iout3 0 0 sg13_lv_nmos w=8u l=4u

* replica inputs at its own output level, outputs shorted for AC
* The 1 F capacitors are open at DC and short the outputs at 1 kHz, so the AC currents through
* them give the pair's transconductance.
raverage1 outp average 100k
raverage2 outn average 100k
vdrivep inp average dc 0 ac 0.5
vdriven inn average dc 0 ac 0.5 180
vshortp outp shortp 0
cshortp shortp 0 1
vshortn outn shortn 0
cshortn shortn 0 1

* switched-capacitor block with its clock held and its sense node forced
* vforce holds the sense node at the level that the running block holds, so the copy's current
* flows through it. Its AC current gives the node's capacitance in either phase.
vclock clk 0 0
vsc_en sc_en 0 {vdd}
vref_en ref_en 0 {vdd}
vstrobe_en strobe_en 0 0
xscr vdd 0 pbias vr clk sc_en ref_en strobe_en vsc_h vr_h strobe track sakgm_scr
vforce xscr.vsc 0 dc {vsense_level} ac 0

* trim string meter
* A second core with its supply at 0 V leaves only its trim string between vr and vss.
xmeter 0 0 meter_pbias meter_nbias meter_vr meter_ok meter_t0 meter_t1 meter_t2 meter_t3 meter_t4 meter_t5 sakgm_core
vmeter meter_vr 0 0.1
xmeter_drive0 meter_t0 meter_code0 vdd 0 sg13g2_inv_1
xmeter_drive1 meter_t1 meter_code1 vdd 0 sg13g2_inv_1
xmeter_drive2 meter_t2 meter_code2 vdd 0 sg13g2_inv_1
xmeter_drive3 meter_t3 meter_code3 vdd 0 sg13g2_inv_1
xmeter_drive4 meter_t4 meter_code4 vdd 0 sg13g2_inv_1
xmeter_drive5 meter_t5 meter_code5 vdd 0 sg13g2_inv_1
vmcode0 meter_code0 0 0
vmcode1 meter_code1 0 0
vmcode2 meter_code2 0 0
vmcode3 meter_code3 0 0
vmcode4 meter_code4 0 0
vmcode5 meter_code5 0 0

* Cref's size of the kit's cap_cmim, measured by AC
vcap cap_top 0 dc 0 ac 0
XCmeasure cap_top 0 cap_cmim w=36.45u l=36.45u

.option rshunt=1e12

.control
set num_threads=1
set supply = "$&supply_start"
set corner_temp = "$&corner_temp"
set fclk = "$&fclk"
set full_pass = "$&full_pass"
set flat_eta = "$&flat_eta"
set held_code16 = "$&held_code16"
set held_code32 = "$&held_code32"
set held_code48 = "$&held_code48"
set ped_r_code16 = "$&ped_r_code16"
set ped_r_code32 = "$&ped_r_code32"
set ped_r_code48 = "$&ped_r_code48"

* Values that outlive an analysis are kept in variables, because each analysis starts a new plot.
* The temperature is set here and not in a sourced script, where ngspice ignores 'option temp'.

* measure Cref
alter vcap ac = 1
alter vdrivep ac = 0
alter vdriven ac = 0
ac lin 1 1meg 1meg
let cref_found = imag(-i(vcap))/(2*pi*1e6)
echo "cref = $&cref_found"
set cref_value = "$&cref_found"
alter vcap ac = 0

* measure the sense node's capacitance in phi2 (clock low) and phi1 (clock high)
alter vforce ac = 1
ac lin 1 1meg 1meg
let c_found = imag(-i(vforce))/(2*pi*1e6)
set c_phi2 = "$&c_found"
alter vclock dc = $supply
ac lin 1 1meg 1meg
let c_found = imag(-i(vforce))/(2*pi*1e6)
set c_phi1 = "$&c_found"
let share = $c_phi2/$c_phi1
echo "share = $&share"
echo "progress: sense node $c_phi2 F in phi2, $c_phi1 F in phi1"
alter vclock dc = 0
alter vforce ac = 0
alter vdrivep ac = 0.5
alter vdriven ac = 0.5

* trim string: code 0 and each bit alone, at the code-32 vr
op
let vr_found = v(vr)
set vr_live = "$&vr_found"
alter vmeter dc = $vr_live
foreach code 0 1 2 4 8 16 32 63
  foreach k 0 1 2 3 4 5
    let level = (floor($code/2^$k) - 2*floor($code/2^($k+1)))*$supply
    alter vmcode$k dc = $&level
  end
  op
  let ohms = v(meter_vr)/(-i(vmeter))
  set r_$code = "$&ohms"
end
echo "r_base = $r_0"
let step = $r_1 - $r_0
echo "r_bit0 = $&step"
let step = $r_2 - $r_0
echo "r_bit1 = $&step"
let step = $r_4 - $r_0
echo "r_bit2 = $&step"
let step = $r_8 - $r_0
echo "r_bit3 = $&step"
let step = $r_16 - $r_0
echo "r_bit4 = $&step"
let step = $r_32 - $r_0
echo "r_bit5 = $&step"
echo "r_code63_measured = $r_63"

* figures at codes 0, 32 and 63, then at code 32 over supply (temperature comes last)
set level_now = $supply
set celsius = $corner_temp
option temp=$corner_temp
foreach code 0 32 63
  set point = code$code
  source benches/model/blocks_point.ngs
end

* codes 16 and 48 for the held levels' copy currents
if $flat_eta eq 0
  foreach code 16 48
    set point = code$code
    source benches/model/blocks_point.ngs
  end
end

* held-sense factor eta, the held level over the copy's current times T/Cref
* With the held level at code 32 alone, eta is taken flat over code.
let found = $held_code32*$fclk*$cref_value/$copy_code32
set eta_code32 = "$&found"
set eta_code16 = $eta_code32
set eta_code48 = $eta_code32
if $flat_eta eq 0
  let found = $held_code16*$fclk*$cref_value/$copy_code16
  set eta_code16 = "$&found"
  let found = $held_code48*$fclk*$cref_value/$copy_code48
  set eta_code48 = "$&found"
end
echo "eta_code16 = $eta_code16"
echo "eta_code32 = $eta_code32"
echo "eta_code48 = $eta_code48"

* the rest only in the full pass
if $full_pass > 0

set code = 32
set names = ( vdd_low vdd_mid vdd_high )
set index = 1
foreach level_now 1.08 1.2 1.32
  set point = $names[$index]
  source benches/model/blocks_point.ngs
  let next = $index + 1
  set index = "$&next"
end
alter vsupply dc = $supply

* lowest supply, in 50 mV steps down to 0.6 V, at which the start-up sense holds core_ok high with
* the core on
* The sweep stops at 0.6 V, because lower supplies can leave ngspice without an operating point.
let vr_on = 0.5*$vr_live
set vr_on = "$&vr_on"
set vdd_core_ok = 0
set holding = 1
foreach level_now 0.9 0.85 0.8 0.75 0.7 0.65 0.6
  if $holding > 0
    alter vsupply dc = $level_now
    foreach k 0 1 2 3 4 5
      let level = (floor(32/2^$k) - 2*floor(32/2^($k+1)))*$level_now
      alter vcode$k dc = $&level
    end
    op
    let ok_margin = v(core_ok_loaded) - $level_now/2
    let on_margin = v(vr) - $vr_on
    if ok_margin > 0 & on_margin > 0
      set vdd_core_ok = $level_now
    else
      set holding = 0
    end
  end
end
if $vdd_core_ok eq 0
  echo "error: core_ok is low at 0.9 V"
  quit 1
end
echo "vdd_core_ok = $vdd_core_ok"
alter vsupply dc = $supply

* static trim search on the operating points
* A bit stays set when vr, with the hold's pedestal on that side, is below the held sense
* level that the copy's current makes on the switched-capacitor resistor, eta/(fclk Cref).
* eta and the pedestal follow the code through their values at 16, 32 and 48. The comparator is
* ideal here.
set code = 0
foreach weight 32 16 8 4 2 1
  let trial_value = $code + $weight
  set trial = "$&trial_value"
  foreach k 0 1 2 3 4 5
    let level = (floor($trial/2^$k) - 2*floor($trial/2^($k+1)))*$supply
    alter vcode$k dc = $&level
  end
  op
  let x = $trial
  let w16 = (x - 32)*(x - 48)/((16 - 32)*(16 - 48))
  let w32 = (x - 16)*(x - 48)/((32 - 16)*(32 - 48))
  let w48 = (x - 16)*(x - 32)/((48 - 16)*(48 - 32))
  let eta_trial = w16*$eta_code16 + w32*$eta_code32 + w48*$eta_code48
  let ped_trial = w16*$ped_r_code16 + w32*$ped_r_code32 + w48*$ped_r_code48
  let sense = eta_trial*i(vforce)/($fclk*$cref_value)
  let split = 1e3*(v(vr) + ped_trial - sense)
  if split < 0
    set code = $trial
  end
  echo "progress: trial $trial, vr - sense $&split mV, code $code"
end
foreach k 0 1 2 3 4 5
  let level = (floor($code/2^$k) - 2*floor($code/2^($k+1)))*$supply
  alter vcode$k dc = $&level
end
ac lin 1 1e3 1e3
let gm_final = 1e6*real(i(vshortp) - i(vshortn))
echo "code_transistors = $code"
echo "gm_transistors_us = $&gm_final"

* code 32 over temperature, last
* Every operating point above is taken at the corner's own temperature. At ss_cold, with the
* preamp load fault of the fault stage, ngspice found no operating point at 0.9 V and -40 C once
* one at 85 C had been solved in the same session (gmin stepping, source stepping and the
* transient start all failed), and found it when the session had not been to 85 C. The
* temperature points therefore come after the rest.
set code = 32
set level_now = $supply
set names = ( temp_low temp_mid temp_high )
set index = 1
foreach degrees -40 25 85
  option temp=$degrees
  set celsius = $degrees
  set point = $names[$index]
  source benches/model/blocks_point.ngs
  let next = $index + 1
  set index = "$&next"
end
option temp=$corner_temp

end
.endc
.end
