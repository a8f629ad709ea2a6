* sakgm replica CML stage

.subckt sakgm_replica vdd vss iin inp inn outp outn

* Tail mirror, twice iin
* Degenerate the tail units, because the tail's Vds follows vdd through the output level and the
* kit's NMOS gains several percent of current over the supply range. The cascode that would fix
* this has no headroom at 1.08 V. Hold the degeneration to 60 mV, because the 43 kOhm loads leave
* the tail about 40 mV above Vdsat at ss_cold.
xreference iin iin reference_source vss sg13_lv_nmos w=48u l=8u ; tail unit, long for output resistance, wide for a low Vdsat
xtaila tail iin taila_source vss sg13_lv_nmos w=48u l=8u ; tail unit 1 of 2
xtailb tail iin tailb_source vss sg13_lv_nmos w=48u l=8u ; tail unit 2 of 2
xdegeneration reference_source vss vss rppd w=1u l=23u ; 6 kOhm, 60 mV at 10 uA
xdegenerationa taila_source vss vss rppd w=1u l=23u ; 6 kOhm, matches the reference
xdegenerationb tailb_source vss vss rppd w=1u l=23u ; 6 kOhm, matches the reference

* Input pair
xinp outn inp tail vss sg13_lv_nmos w=6.3u l=4.1u ; same unit as M1
xinn outp inn tail vss sg13_lv_nmos w=6.3u l=4.1u ; same unit as M1

* Loads
xloadp vdd outp vss rppd w=1u l=26.5u b=5 ; 43 kOhm, gain 3.2 at 90 uS and the low rppd corner
xloadn vdd outn vss rppd w=1u l=26.5u b=5 ; 43 kOhm, gain 3.2 at 90 uS and the low rppd corner
xcapp outp vss cap_cmim w=25.8u l=25.8u ; 1 pF, unity gain near 16 MHz at 100 uS
xcapn outn vss cap_cmim w=25.8u l=25.8u ; 1 pF, unity gain near 16 MHz at 100 uS

* Estimated wire load
cwire_tail tail vss 5f

.ends sakgm_replica
