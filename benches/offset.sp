Comparator offset bench

.param vcm=0.1

* Supply and bias
Vsupply vdd 0 {vdd}
Ibias pbias 0 10u
XMdiode pbias pbias vdd vdd sg13_lv_pmos w=48u l=4u ng=12
Ven en_source 0 {vdd}
Ren en_source en 1k

* Differential input around the common mode
Vcm cm 0 {vcm}
Vdiffp sourcep cm pulse(0 0 12n 100p 100p 1 2)
Vdiffn cm sourcen pulse(0 0 12n 100p 100p 1 2)
Rsourcep sourcep inp 2k
Rsourcen sourcen inn 2k
Choldp inp 0 200f
Choldn inn 0 200f

* Equalize and strobe, timed as in the switched-capacitor block
* The clock is high for 9.5 ns of 20 ns, about as long as phi2 there (9.7 ns at slow process, 0.97 V
* and -40 C), so the strobe is as wide as in the whole circuit. With 4.9 ns it lasted 2 ns at that
* crossing, too short for the latch to resolve.
Vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.5n 20n)
Rclock clock_source clock 100
Xclock_n clock_n clock vdd 0 sg13g2_inv_1
Xequalize equalize clock_n vdd 0 sg13g2_buf_1
Xdelay1 delay1 clock vdd 0 sg13g2_dlygate4sd3_1
Xdelay2 delay2 delay1 vdd 0 sg13g2_dlygate4sd3_1
Xdelay3 delay3 delay2 vdd 0 sg13g2_dlygate4sd3_1
Xdelay4 delay4 delay3 vdd 0 sg13g2_dlygate4sd3_1
Xdelay5 delay5 delay4 vdd 0 sg13g2_dlygate4sd3_1
Xdelay6 delay6 delay5 vdd 0 sg13g2_dlygate4sd3_1
Xstrobe_and strobe_raw delay6 clock vdd vdd 0 sg13g2_and3_1
Xstrobe strobe strobe_raw vdd 0 sg13g2_buf_2

* Comparator under test
Xpreamp vdd 0 pbias inp inn outp outn en equalize sakgm_preamp
Xlatch vdd 0 outp outn strobe q sakgm_latch
Xload cmp q vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(q) v(strobe) v(outp) v(outn) v(vdd)

* Hold the clock high, so that the outputs are not equalized
op
let supply = v(vdd)
set supply = $&supply
alter @vclock[pulse] = [ $supply $supply 5n 100p 100p 9.5n 20n ]

* Measure the preamp gain
alter @vdiffp[pulse] = [ 0.5m 0.5m 12n 100p 100p 1 2 ]
alter @vdiffn[pulse] = [ 0.5m 0.5m 12n 100p 100p 1 2 ]
op
let split = v(outp) - v(outn)
set split_plus = $&split
alter @vdiffp[pulse] = [ -0.5m -0.5m 12n 100p 100p 1 2 ]
alter @vdiffn[pulse] = [ -0.5m -0.5m 12n 100p 100p 1 2 ]
op
let split = v(outp) - v(outn)
let gain = ($split_plus - split) / 2m
set gain = $&gain
let supply_half = v(vdd) / 2
set supply_half = $&supply_half
destroy all
alter @vclock[pulse] = [ 0 $supply 5n 100p 100p 9.5n 20n ]

* Check that the range brackets the offset
* Each step is a fresh transient with two strobes at one input, and the second decision is read
* 12 ns after its strobe rises, after the latch has reset again.
set low = -10m
set high = 10m
let half = $low / 2
alter @vdiffp[pulse] = [ $&half $&half 12n 100p 100p 1 2 ]
alter @vdiffn[pulse] = [ $&half $&half 12n 100p 100p 1 2 ]
tran 50p 37n
let decision = v(q)[length(v(q)) - 1]
if decision > $supply_half
  echo "error: the comparator reads high at the low end of the search range"
  quit 1
end
destroy all
let half = $high / 2
alter @vdiffp[pulse] = [ $&half $&half 12n 100p 100p 1 2 ]
alter @vdiffn[pulse] = [ $&half $&half 12n 100p 100p 1 2 ]
tran 50p 37n
let decision = v(q)[length(v(q)) - 1]
if decision < $supply_half
  echo "error: the comparator reads low at the high end of the search range"
  quit 1
end
destroy all

* Halve the range down to 5 uV
repeat 12
  let middle = ($low + $high) / 2
  let half = middle / 2
  alter @vdiffp[pulse] = [ $&half $&half 12n 100p 100p 1 2 ]
  alter @vdiffn[pulse] = [ $&half $&half 12n 100p 100p 1 2 ]
  tran 50p 37n
  let decision = v(q)[length(v(q)) - 1]
  if decision > $supply_half
    set high = $&middle
  else
    set low = $&middle
  end
  destroy all
end
let offset = ($low + $high) / 2
set offset = $&offset

* Time a decision at 1 mV on the latch inputs
* Strobe once 1 mV below the threshold, so that q falls, then step the input 1 mV above it once
* that strobe has ended and the preamp outputs are equalized.
let overdrive = 1m / $gain
let below = ($offset - overdrive) / 2
let above = ($offset + overdrive) / 2
alter @vdiffp[pulse] = [ $&below $&above 16n 100p 100p 1 2 ]
alter @vdiffn[pulse] = [ $&below $&above 16n 100p 100p 1 2 ]
tran 10p 37n
meas tran q_before find v(q) at=24n
meas tran strobe_edge when v(strobe)=$supply_half rise=2
meas tran q_edge when v(q)=$supply_half rise=1 td=24n
if q_before > $supply_half
  echo "error: the first strobe left q high, so the decision time is not measured"
  quit 1
end
let vos_mv = 1000 * $offset
let decide_ns = 1e9 * (q_edge - strobe_edge)
echo "vos_mv = $&vos_mv"
echo "gain = $gain"
echo "decide_ns = $&decide_ns"
.endc

.end
