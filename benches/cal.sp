sakgm power-up calibration of the whole circuit, then a recalibration after a 5% clock step
.param vdd=1.2 fclk=50e6 tramp=1u trelease=0.2u
.param crossing={0.9*vdd}

* times in clock cycles from the reset release
* The power-up figures are read before the clock steps, 345 cycles after the release, and the
* recalibration starts 10 cycles after the step and is read until 350 cycles after its request.
* Each part ends about 10 cycles after its reading at done + 2 us.
.param fclk_recal={1.05*fclk} recal_run=1
.param n_step={floor((0.9*tramp+trelease)*fclk+0.5)+345}
.param t_step={n_step/fclk} t_recal={t_step+10/fclk_recal} tend={t_recal+350/fclk_recal}

.include ip/sakgm_top.spice
.include benches/cal_circuit.inc
.include benches/cal_ramp.inc

.control
set num_threads=1
source benches/cal_measure.ngs
.endc
.end
