sakgm raw bias at code 32

.param vdd=1.2

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* Trim code 32 through kit inverters
xcode0 t0 0 vdd 0 sg13g2_inv_1
xcode1 t1 0 vdd 0 sg13g2_inv_1
xcode2 t2 0 vdd 0 sg13g2_inv_1
xcode3 t3 0 vdd 0 sg13g2_inv_1
xcode4 t4 0 vdd 0 sg13g2_inv_1
xcode5 t5 vdd vdd 0 sg13g2_inv_1

* Core, outputs and replica
xcore vdd 0 pbias nbias vr core_ok t0 t1 t2 t3 t4 t5 sakgm_core
xoutputs vdd 0 pbias 0 iout0 iout1 iout2 iout3 sakgm_outputs
xreplica vdd 0 iout0 inp inn outp outn sakgm_replica
xokbuffer core_ok_buffered core_ok vdd 0 sg13g2_buf_1

* Next-stage tail inputs on iout1 to iout3
vsense1 iout1 tail1 0
xtail1 tail1 tail1 0 0 sg13_lv_nmos w=24u l=8u
vsense2 iout2 tail2 0
xtail2 tail2 tail2 0 0 sg13_lv_nmos w=24u l=8u
vsense3 iout3 tail3 0
xtail3 tail3 tail3 0 0 sg13_lv_nmos w=24u l=8u

* M1 probe
* A unit equal to M1 sits at M1's gate and drain voltages, so its gm is M1's, read through the
* nets alone. Its drain source takes v(nbias) before the reading. Under mismatch it carries its
* own draw, not M1's.
xprobe probe_drain nbias 0 0 sg13_lv_nmos w=6.3u l=4.1u
vprobe probe_drain 0 0.5

* Replica inputs at its own output level
* The inputs take the outputs' mean, the level that the previous stage of a CML chain gives them.
raverage1 outp average 100k
raverage2 outn average 100k
vdrivep inp average dc 0 ac 0.5
vdriven inn average dc 0 ac 0.5 180

* AC shorts for the transconductance runs
* The 1 F capacitors are open in the operating point and short the outputs at 1 kHz, so the AC
* currents through them give the pair's differential transconductance through ports alone.
vshortp outp shortp 0
cshortp shortp 0 1
vshortn outn shortn 0
cshortn shortn 0 1

* Trim string meter
* A second core with its supply at 0 V leaves only its trim string between vr and vss, and a
* test source at the live vr reads R at each code through ports alone.
xmeter 0 0 meter_pbias meter_nbias meter_vr meter_ok meter_t0 meter_t1 meter_t2 meter_t3 meter_t4 meter_t5 sakgm_core
vmeter meter_vr 0 0.1
xmcode0 meter_t0 meter_code0 vdd 0 sg13g2_inv_1
xmcode1 meter_t1 meter_code1 vdd 0 sg13g2_inv_1
xmcode2 meter_t2 meter_code2 vdd 0 sg13g2_inv_1
xmcode3 meter_t3 meter_code3 vdd 0 sg13g2_inv_1
xmcode4 meter_t4 meter_code4 vdd 0 sg13g2_inv_1
xmcode5 meter_t5 meter_code5 vdd 0 sg13g2_inv_1
vmcode0 meter_code0 0 0
vmcode1 meter_code1 0 0
vmcode2 meter_code2 0 0
vmcode3 meter_code3 0 0
vmcode4 meter_code4 0 0
vmcode5 meter_code5 0 0

* Give the unpowered meter core's floating nodes a DC path so that the operating point converges
.option rshunt=1e12

.control
set num_threads=1
save all

* Solve the live circuit
op
let vr_live = v(vr)
let vdd_live = v(vdd)
set vr_live = "$&vr_live"
set vdd_live = "$&vdd_live"
echo "progress: vr $&vr_live V, pbias $&v(pbias) V, nbias $&v(nbias) V, core_ok $&v(core_ok) V, replica out $&v(outp) V"

* Read R at codes 32, 31, 0 and 63 on the meter core
alter vmeter dc = $vr_live
foreach code 32 31 0 63
  foreach bit 0 1 2 3 4 5
    let level = $vdd_live * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vmcode$bit dc = $&level
  end
  op
  let ohms = v(meter_vr) / (-i(vmeter))
  set ohms_$code = "$&ohms"
  echo "progress: code $code R $&ohms Ohm"
end

* Read gm of M1 on the probe
let nbias_live = v(nbias)
alter vprobe dc = $&nbias_live
op
let gm_m1 = @n.xprobe.nsg13_lv_nmos[gm]
set gm_m1 = "$&gm_m1"

* Measure gm of the replica at 1 kHz
ac lin 1 1e3 1e3
let gm_replica = real(i(vshortp) - i(vshortn))

* Report
let r32 = $ohms_32
let lsb = ($ohms_63 - $ohms_0) / 63
let gm_us = 1e6 * gm_replica
let gm1r = $gm_m1 * r32
let gmrep_r = gm_replica * r32
let r32_kohm = r32 / 1e3
let lsb_ohm = lsb
let carry_lsb = ($ohms_32 - $ohms_31) / lsb
let ibranch_ua = 1e6 * $vr_live / r32
echo "gm_us = $&gm_us"
echo "gm1r = $&gm1r"
echo "gmrep_r = $&gmrep_r"
echo "r32_kohm = $&r32_kohm"
echo "lsb_ohm = $&lsb_ohm"
echo "carry_lsb = $&carry_lsb"
echo "ibranch_ua = $&ibranch_ua"
.endc

.end
