sakgm calibration with the latest reset release, then a recalibration at unchanged conditions
.param vdd=1.2 fclk=50e6 tramp=1u trelease=1.5u
.param crossing={0.9*vdd}

* times in clock cycles from the reset release, as in cal, with the clock left as it is
.param fclk_recal={fclk} recal_run=1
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
