* supply ramp and reset release for the calibration benches

* supply ramp through its source impedance, with on-chip decoupling
vsupply supply_source 0 pwl(0 0 {tramp} {vdd})
rsupply supply_source vdd 1
cdecouple vdd 0 100p

* reset released trelease after the 90% crossing
vreset reset_source 0 pwl(0 0 {0.9*tramp+trelease} 0 {0.9*tramp+trelease+100p} {vdd})
rreset reset_source rst_n 1k
