sakgm calibration with the latest reset release
.param vdd=1.2 fclk=50e6 tramp=1u trelease=1.5u
.param crossing={0.9*vdd} tend={tramp+trelease+7.04u}
.include ip/sakgm_top.spice
.include benches/cal_circuit.inc
.include benches/cal_ramp.inc

.control
set num_threads=1
source benches/cal_measure.ngs
.endc
.end
