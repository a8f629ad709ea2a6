sakgm core start-up on a supply ramp

.param vdd=1.2
.param ramp=1e-6

* Supply ramp through 1 Ohm
* The operating point takes the dc value and the transient the ramp, so the core's own operating
* point at the final supply is the reference that the ramp must reach.
vsupply supply 0 dc {vdd} pwl(0 0 10n 0 {10n + ramp} {vdd})
rsupply supply vdd 1

* Read the ramp and the final supply in .control
vramp ramp_value 0 {ramp}
vlevel level_value 0 {vdd}

* Trim code 32 through kit inverters
xcode0 t0 0 vdd 0 sg13g2_inv_1
xcode1 t1 0 vdd 0 sg13g2_inv_1
xcode2 t2 0 vdd 0 sg13g2_inv_1
xcode3 t3 0 vdd 0 sg13g2_inv_1
xcode4 t4 0 vdd 0 sg13g2_inv_1
xcode5 t5 vdd vdd 0 sg13g2_inv_1

* Core with its output load
xcore vdd 0 pbias nbias vr core_ok t0 t1 t2 t3 t4 t5 sakgm_core
xoutputs vdd 0 pbias 0 iout0 iout1 iout2 iout3 sakgm_outputs
xreplica vdd 0 iout0 average average outp outn sakgm_replica
xokbuffer core_ok_buffered core_ok vdd 0 sg13g2_buf_1
xtail1 iout1 iout1 0 0 sg13_lv_nmos w=24u l=8u
xtail2 iout2 iout2 0 0 sg13_lv_nmos w=24u l=8u
xtail3 iout3 iout3 0 0 sg13_lv_nmos w=24u l=8u

* Replica inputs at its own output level
raverage1 outp average 100k
raverage2 outn average 100k

.control
set num_threads=1

* Read the ramp, the final supply and the core's operating point there
op
let ramp = v(ramp_value)
let level = v(level_value)
let reference = v(vr)
set ramp = "$&ramp"
set level = "$&level"
set reference = "$&reference"

* Run to 4 us past the ramp, steps no longer than 1% of the ramp, within 2 to 20 ns
let stop = 10n + $ramp + 4u
let step = $ramp / 100
if step > 20n
  let step = 20n
end
if step < 2n
  let step = 2n
end
set stop = "$&stop"
set step = "$&step"
echo "progress: ramp $ramp s, stop $stop s, maximum step $step s"
save v(vdd) v(vr) v(core_ok)
tran 1n $stop 0 $step

* Find the 90% crossing of the supply at the core
meas tran t90 when v(vdd)=0.9*$level cross=1

* Find when the branch current last leaves the 5% band around the operating point
* v(vr) is the branch current times the fixed code-32 resistance. A core left in a wrong state
* never enters the band, so the measurement fails and voids the run.
let final = v(vr)[length(v(vr)) - 1]
let error = abs(v(vr) / $reference - 1) - 0.05
meas tran tband when error=0 cross=LAST

* Find when core_ok last rises past half the supply
let ok_margin = v(core_ok) - 0.5 * v(vdd)
meas tran tok when ok_margin=0 rise=LAST

* Report, counting a current that is already in band at the crossing as settled at once
let settle_us = 1e6 * (tband - t90)
if settle_us < 0
  let settle_us = 0
end
let core_ok_us = 1e6 * (tok - t90)
echo "progress: operating point v(vr) $reference V, last v(vr) $&final V, band left at $&tband s, crossing at $&t90 s"
echo "settle_us = $&settle_us"
echo "core_ok_us = $&core_ok_us"

* Write the waveforms for the datasheet's start-up curve
wrdata startup_wave.txt v(vdd) v(vr) v(core_ok)
.endc

.end
