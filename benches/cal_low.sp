sakgm calibration at the 90% supply of a slow ramp
.param vdd=1.08 fclk=50e6 tramp=1u trelease=0.2u
.csparam fclk={fclk}
.csparam vdd_half={vdd/2}
.csparam vdd_crossing={0.9*vdd}
.csparam tend={tramp+4.6u}
.include ip/sakgm_top.spice
.include benches/cal_circuit.inc

* supply held at its 90% point through the search
* A 100 us ramp rises only about 40 mV during the search, so the supply is held 1 mV above the
* crossing until the code is final and then taken to its end value.
vsupply supply_source 0 pwl(0 0 {0.9*tramp} {0.9*vdd+1m} {tramp+3.5u} {0.9*vdd+1m} {tramp+3.7u} {vdd})
rsupply supply_source vdd 1
cdecouple vdd 0 100p

* reset released after the 90% crossing
vreset reset_source 0 pwl(0 0 {0.9*tramp+trelease} 0 {0.9*tramp+trelease+100p} {0.9*vdd})
rreset reset_source rst_n 1k

.control
set num_threads=1
source benches/cal_measure.ngs
.endc
.end
