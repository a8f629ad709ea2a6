* sakgm replica CML stage

.subckt sakgm_replica vdd vss iin inp inn outp outn

* Tail mirror, twice iin
* The tail is a low-voltage cascode mirror. The wide cascodes take their gates at iin and the long
* sinks theirs at bias, 8 to 16 mV lower across xshift. The sinks' drains then sit at about 0.09 to
* 0.16 V, set mostly by the difference between the sinks' and the cascodes' Vgs. The sinks run near
* triode with their drains held at the reference's level, so the tail current stays at twice iin
* while the tail node moves by 0.5 V between the hot low-supply corner and the cold high-supply one.
* A degenerated single device needs about 100 mV more for the same accuracy.
xshift iin bias vss rppd w=1u l=4u ; about 1 kOhm, 12 mV at tt with code 32, keeps the cascodes' gates above the sinks'
xreference_cascode bias iin reference_mid vss sg13_lv_nmos w=96u l=4u ; wide for a low Vgs, so the sinks get their Vds
xreference reference_mid bias vss vss sg13_lv_nmos w=32u l=8u ; long for matching, Vgs high enough to leave the cascode saturated
xtaila tail iin taila_mid vss sg13_lv_nmos w=96u l=4u ; cascode unit 1 of 2, matches the reference cascode
xsinka taila_mid bias vss vss sg13_lv_nmos w=32u l=8u ; sink unit 1 of 2, matches the reference
xtailb tail iin tailb_mid vss sg13_lv_nmos w=96u l=4u ; cascode unit 2 of 2
xsinkb tailb_mid bias vss vss sg13_lv_nmos w=32u l=8u ; sink unit 2 of 2

* Bleed current sources
* Each output gets 4/5 of iin from a PMOS source, so that the load carries only the rest and its
* drop stays near 0.22 V at the largest branch current (17 uA, slow, hot, res and cap wcs). The
* bleed sets no current of the pair, so its ratio moves only the output level. Its parallel units
* are fingers of one device each, because no mismatch figure reads them apart and the whole-circuit
* run spends its time in the transistors. They keep the junction areas of separate units.
xbleed_cascode bleed_gate iin bleed_mid vss sg13_lv_nmos w=96u l=4u ; copy of iin, same unit as the tail
xbleed_sink bleed_mid bias vss vss sg13_lv_nmos w=32u l=8u ; copy of iin, same unit as the tail
xbleed_diode bleed_gate bleed_gate vdd vdd sg13_lv_pmos w=80u l=1u ng=5 as=27.2p ad=27.2p ps=163.4u pd=163.4u ; five 16 um units, wide so the bleed saturates near 0.1 V
xbleedp outp bleed_gate vdd vdd sg13_lv_pmos w=64u l=1u ng=4 as=21.76p ad=21.76p ps=130.72u pd=130.72u ; four 16 um units, short L keeps its drain capacitance low
xbleedn outn bleed_gate vdd vdd sg13_lv_pmos w=64u l=1u ng=4 as=21.76p ad=21.76p ps=130.72u pd=130.72u ; four 16 um units, matched to xbleedp

* Input pair
xinp outn inp tail vss sg13_lv_nmos w=6.3u l=4.1u ; same unit as M1
xinn outp inn tail vss sg13_lv_nmos w=6.3u l=4.1u ; same unit as M1

* Loads
xloadp vdd outp vss rppd w=1u l=34u b=5 ; about 55 kOhm, gain above 3 with the bleed's output resistance at the low rppd corner
xloadn vdd outn vss rppd w=1u l=34u b=5 ; about 55 kOhm, gain above 3 with the bleed's output resistance at the low rppd corner
xcapp outp vss cap_cmim w=25.8u l=25.8u ; 1 pF, unity gain near 15 MHz at 100 uS
xcapn outn vss cap_cmim w=25.8u l=25.8u ; 1 pF, unity gain near 15 MHz at 100 uS

* Estimated wire loads
cwire_tail tail vss 5f
cwire_bias bias vss 5f
cwire_bleed_gate bleed_gate vdd 5f

.ends sakgm_replica
