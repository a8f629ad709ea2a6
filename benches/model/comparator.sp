sakgm model block run of the comparator offset

* supply
vsupply vdd 0 {vdd}

* preamp bias at the core's branch current at code 32, into a diode like the core's mirror
ibias pbias 0 {branch_current}
XMdiode pbias pbias vdd vdd sg13_lv_pmos w=48u l=4u ng=12
ven en_source 0 {vdd}
ren en_source en 1k

* differential input around the held level, through the hold capacitors' impedance
vcm cm 0 {vsense_level}
vdiffp sourcep cm dc 0
vdiffn cm sourcen dc 0
rsourcep sourcep inp 2k
rsourcen sourcen inn 2k
choldp inp 0 200f
choldn inn 0 200f

* equalize and strobe, timed as in the switched-capacitor block
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.5n 20n)
rclock clock_source clock 100
xclock_n clock_n clock vdd 0 sg13g2_inv_1
xequalize equalize clock_n vdd 0 sg13g2_buf_1
xdelay1 delay1 clock vdd 0 sg13g2_dlygate4sd3_1
xdelay2 delay2 delay1 vdd 0 sg13g2_dlygate4sd3_1
xdelay3 delay3 delay2 vdd 0 sg13g2_dlygate4sd3_1
xdelay4 delay4 delay3 vdd 0 sg13g2_dlygate4sd3_1
xdelay5 delay5 delay4 vdd 0 sg13g2_dlygate4sd3_1
xdelay6 delay6 delay5 vdd 0 sg13g2_dlygate4sd3_1
xstrobe_and strobe_raw delay6 clock vdd vdd 0 sg13g2_and3_1
xstrobe strobe strobe_raw vdd 0 sg13g2_buf_2

* comparator
xpreamp vdd 0 pbias inp inn outp outn en equalize sakgm_preamp
xlatch vdd 0 outp outn strobe q sakgm_latch
xload q_loaded q vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(q)
let half_level = $&supply_start/2
set half_supply = "$&half_level"

* check that the range brackets the offset
* Each step is a fresh transient with two strobes, read after the second has ended.
alter vdiffp dc = -10m
alter vdiffn dc = -10m
tran 50p 37n
let decision = v(q)[length(v(q)) - 1]
if decision > $half_supply
  echo "error: the comparator reads high at the low end of the range"
  quit 1
end
destroy all
alter vdiffp dc = 10m
alter vdiffn dc = 10m
tran 50p 37n
let decision = v(q)[length(v(q)) - 1]
if decision < $half_supply
  echo "error: the comparator reads low at the high end of the range"
  quit 1
end
destroy all

* halve the 40 mV range down to 78 uV, under a tenth of an LSB
set low = -20m
set high = 20m
repeat 9
  let middle = ($low + $high)/2
  let half = middle/2
  alter vdiffp dc = $&half
  alter vdiffn dc = $&half
  tran 50p 37n
  let decision = v(q)[length(v(q)) - 1]
  if decision > $half_supply
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
end
let offset = ($low + $high)/2
echo "vos = $&offset"
.endc
.end
