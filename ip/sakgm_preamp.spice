* sakgm comparator preamplifier

.subckt sakgm_preamp vdd vss pbias inp inn outp outn en equalize

* sequence the tail's switches
* tail_pass is high only while en and its delayed copy are both high, and tail_drive is low only
* while both are low. The tail's gate thus leaves pbias one delay cell before the pull-up acts as
* en falls, and the pull-up lets go one delay cell before the gate rejoins pbias as en rises.
xen_delay en_late en vdd vss sg13g2_dlygate4sd3_1
xen_pass_invert tail_pass_n en en_late vdd vss sg13g2_nand2_1
xen_pass tail_pass tail_pass_n vdd vss sg13g2_inv_1
xen_drive tail_drive en en_late vdd vss sg13g2_or2_1

* switch the tail at its gate
* The tail's channel charge never crosses to pbias when the preamp turns off. On turn-on the gate
* takes its charge from pbias while the output gates are held.
* The pass switch is complementary, like the copy's, because an NMOS alone hardly conducts with
* pbias 0.44 to 0.48 V under vdd at tt and ff_hot, and a PMOS alone has none at ss_cold on 0.97 V.
XMpass_n pbias tail_pass tail_gate vss sg13_lv_nmos w=4u l=0.13u $ between the 1 um pair's 169 kOhm and the 8 um pair's 6.7 kOhm at ss_cold (not measured at 4 um), a few ns on the tail's gate
XMpass_p pbias tail_pass_n tail_gate vdd sg13_lv_pmos w=4u l=0.13u $ same width, so the gate edges' overlap charges cancel
XMpullup tail_gate tail_drive vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ small, because the off gate may take tens of ns to reach vdd

* Tail current
XMtail tail tail_gate vdd vdd sg13_lv_pmos w=24u l=1u ng=6 $ about 1.7 times the branch from the 12-unit pbias diode (18 uA at tt), short L keeps pbias's load to 0.2 pF

* Input pair
* Keep the wells at vdd. The body effect lifts the tail node so that the pair stays saturated at ff_hot
* with its inputs at 65 mV and its drains near 0.3 V.
XMinp outn inp tail vdd sg13_lv_pmos w=60u l=1u ng=10 $ 60 um2 for sigma(Vth) 0.28 mV, W/L of 60 for gm/Id near 19 at 10 uA
XMinn outp inn tail vdd sg13_lv_pmos w=60u l=1u ng=10 $ matched to XMinp

* Loads
XRloadp outp vss vss rppd w=1u l=115u b=0 $ 30 kOhm sets the outputs near 0.3 V at 10 uA, 115 um2 for low mismatch
XRloadn outn vss vss rppd w=1u l=115u b=0 $ matched to XRloadp

* Equalize the outputs while the inputs track
* The inputs follow the slewing sense node until the hold opens, and the outputs would lag it by
* about 1.3 ns. Shorted until the hold opens, they settle from zero toward the held difference, so
* an early strobe sees a smaller signal but never one of the wrong sign.
XMequalize outp equalize outn vss sg13_lv_nmos w=2u l=0.13u $ about 3.7 kOhm at 0.97 V slow and cold, small against the 60 kOhm across the loads

* Estimated wire load to the latch
Cwirep outp vss 5f
Cwiren outn vss 5f

.ends sakgm_preamp
