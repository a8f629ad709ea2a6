sakgm model reference calibration of the whole circuit
.param tramp=1u trelease=0.2u
.param crossing={0.9*vdd}

* times in clock cycles from the reset release
* done rises 237 cycles after the release at every corner, so the clock steps at 250 cycles and the
* recalibration is requested 10 cycles later. Its last decision falls about 172 cycles after the
* request, and the run ends at 190.
.param fclk_recal={1.05*fclk} recal_run=1
.param n_step={floor((0.9*tramp+trelease)*fclk+0.5)+250}
.param t_step={n_step/fclk} t_recal={t_step+10/fclk_recal} tend={t_recal+190/fclk_recal}

.include ip/sakgm_top.spice
.include benches/cal_circuit.inc
.include benches/cal_ramp.inc

.control
set num_threads=1
source benches/model/calibration.ngs
.endc
.end
