sakgm calibration at the lowest release supply
.param vdd=1.2 fclk=50e6 tramp=1u vlow=0.97
.param tlow={tramp*vlow/vdd}
.param crossing={vlow-1m}

* times in clock cycles from the supply reaching the release level, with no recalibration
.param fclk_recal={fclk} recal_run=0
.param n_step={floor(tlow*fclk+0.5)+345}
.param t_step={n_step/fclk} t_recal={2*t_step} tend={t_step}

.include ip/sakgm_top.spice
.include benches/cal_circuit.inc

* supply held at the release level through the search
* A slow ramp rises only tens of mV during the search, so the supply is held at 0.97 V until the
* code is final and then taken to the corner's supply. Times count from the supply reaching the
* release level, 1 mV under it for the drop across the source impedance.
vsupply supply_source 0 pwl(0 0 {tlow} {vlow} {tramp+3.3u} {vlow} {tramp+3.4u} {vdd})
rsupply supply_source vdd 1
cdecouple vdd 0 100p

* reset released as the supply reaches the release level
vreset reset_source 0 pwl(0 0 {tlow+20n} 0 {tlow+20n+100p} {vlow})
rreset reset_source rst_n 1k

.control
set num_threads=1
source benches/cal_measure.ngs
.endc
.end
