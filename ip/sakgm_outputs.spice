* sakgm bias outputs

.subckt sakgm_outputs vdd vss pbias bias_hold iout0 iout1 iout2 iout3

* Gate switch
* The mirror gates leave pbias while the bits are decided and hold the bias of code 32 on their
* own 7 pF. The core then settles within a bit against its own, the copy's and the preamp's gates
* alone. The gates take the calibrated bias when the switch closes at the end of the search.
xhold_invert bias_connect bias_hold vdd vss sg13g2_inv_1
xhold_dummy_drive bias_dummy bias_connect vdd vss sg13g2_inv_1
* The switch is wide because the start-up device pulls only the core's side. At 1 um the output
* gates followed through several kOhm and held the core 30% low for 0.4 us after its kick.
xswitch_n pbias bias_connect pbias_out vss sg13_lv_nmos w=16u l=0.13u ng=2 ; about 0.3 kOhm at ss_cold, start-up as without a switch
xswitch_p pbias bias_hold pbias_out vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; passes pbias while it is near vdd early in the ramp

* cancel the switch's charge on the held side
* Each dummy has both ends on the held gates and turns on as its switch turns off, so it takes back
* the share of the switch's channel and overlap charge that lands there. The NMOS dummy turns on one
* inverter after its switch turns off, so it draws all its charge from the held side. At ss_cold the
* PMOS pair has little channel and cancels mostly overlap.
xdummy_n pbias_out bias_dummy pbias_out vss sg13_lv_nmos w=6u l=0.13u ; 3/8 of xswitch_n, because the core's side takes more than half of the switch's charge (half size left +1.3 to +1.8 fC)
xdummy_p pbias_out bias_connect pbias_out vdd sg13_lv_pmos w=3u l=0.13u ; 3/8 of xswitch_p, scaled as xdummy_n

* offset the held gates' leakage
* The 48 output units' gate tunnelling charges the held gates toward vdd, 0.47 nA at tt and 1.89 nA
* at ff_hot, which moved iout0 by -0.7% over a recalibration's 3 us of hold at ff_hot. This off
* device's drain leakage pulls the other way and, like the tunnelling, is largest fast and hot:
* 1.42 nA at ff_hot, 16 pA at tt and 0.01 pA at ss_cold.
xleak pbias_out vss vss vss sg13_lv_nmos w=1u l=0.13u ; off, gate and source at vss

* Each output runs 2 to 4% above the branch current, because the core's diode sits at about
* 0.2 V of Vsd under its cascode while an output sits near 0.8 V.

* Output mirrors
* Each output is one device of twelve fingers, not twelve instances, because the whole-circuit run
* spends its time in the transistors and no mismatch figure reads the units apart. Its mismatch draw
* takes the sigma of the whole area. The junctions are given as those of twelve separate units,
* because the kit's shared-diffusion areas for twelve fingers would about halve the drain capacitance.
xout0 iout0 pbias_out vdd vdd sg13_lv_pmos w=48u l=4u ng=12 as=16.32p ad=16.32p ps=104.16u pd=104.16u ; twelve core mirror units of 4 um, 1:1 with the branch
xout1 iout1 pbias_out vdd vdd sg13_lv_pmos w=48u l=4u ng=12 as=16.32p ad=16.32p ps=104.16u pd=104.16u ; twelve core mirror units of 4 um, 1:1 with the branch
xout2 iout2 pbias_out vdd vdd sg13_lv_pmos w=48u l=4u ng=12 as=16.32p ad=16.32p ps=104.16u pd=104.16u ; twelve core mirror units of 4 um, 1:1 with the branch
xout3 iout3 pbias_out vdd vdd sg13_lv_pmos w=48u l=4u ng=12 as=16.32p ad=16.32p ps=104.16u pd=104.16u ; twelve core mirror units of 4 um, 1:1 with the branch

* Estimated wire loads
cwire_gates pbias_out vdd 30f
cwire_out0 iout0 vdd 20f
cwire_out1 iout1 vdd 20f
cwire_out2 iout2 vdd 20f
cwire_out3 iout3 vdd 20f

.ends sakgm_outputs
