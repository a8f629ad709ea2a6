sakgm calibration with the latest reset release
.param vdd=1.2 fclk=50e6 tramp=1u trelease=1.5u
.param crossing={0.9*vdd} tend={tramp+trelease+4.4u}
.include ip/sakgm_top.spice
.include benches/cal_circuit.inc

* supply ramp through its source impedance, with on-chip decoupling
vsupply supply_source 0 pwl(0 0 {tramp} {vdd})
rsupply supply_source vdd 1
cdecouple vdd 0 100p

* reset released at the end of its window
vreset reset_source 0 pwl(0 0 {0.9*tramp+trelease} 0 {0.9*tramp+trelease+100p} {vdd})
rreset reset_source rst_n 1k

.control
set num_threads=1
source benches/cal_measure.ngs
.endc
.end
