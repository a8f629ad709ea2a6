* sakgm bias outputs

.subckt sakgm_outputs vdd vss pbias bias_hold iout0 iout1 iout2 iout3

* Gate switch
* The mirror gates leave pbias while the bits are decided and hold the bias of code 32 on their
* own 7 pF. The core then settles within a bit against its own, the copy's and the preamp's gates
* alone. The gates take the calibrated bias when the switch closes with done.
xhold_invert bias_connect bias_hold vdd vss sg13g2_inv_1
* The switch is wide because the start-up device pulls only the core's side. At 1 um the output
* gates followed through several kOhm and held the core 30% low for 0.4 us after its kick.
xswitch_n pbias bias_connect pbias_out vss sg13_lv_nmos w=16u l=0.13u ng=2 ; about 0.3 kOhm at ss_cold, start-up as without a switch
xswitch_p pbias bias_hold pbias_out vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; passes pbias while it is near vdd early in the ramp

* Each output runs 2 to 4% above the branch current, because the core's diode sits at about
* 0.2 V of Vsd under its cascode while an output sits near 0.8 V.

* Output 0, 12 units
xout0a iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout0b iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout0c iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout0d iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout0e iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout0f iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout0g iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout0h iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout0i iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout0j iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout0k iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout0l iout0 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch

* Output 1, 12 units
xout1a iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout1b iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout1c iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout1d iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout1e iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout1f iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout1g iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout1h iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout1i iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout1j iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout1k iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout1l iout1 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch

* Output 2, 12 units
xout2a iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout2b iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout2c iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout2d iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout2e iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout2f iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout2g iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout2h iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout2i iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout2j iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout2k iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout2l iout2 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch

* Output 3, 12 units
xout3a iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout3b iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout3c iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout3d iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout3e iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout3f iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout3g iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout3h iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout3i iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout3j iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout3k iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch
xout3l iout3 pbias_out vdd vdd sg13_lv_pmos w=4u l=4u ; core mirror unit, 1:1 with the branch

* Estimated wire loads
cwire_gates pbias_out vdd 30f
cwire_out0 iout0 vdd 20f
cwire_out1 iout1 vdd 20f
cwire_out2 iout2 vdd 20f
cwire_out3 iout3 vdd 20f

.ends sakgm_outputs
