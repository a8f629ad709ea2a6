* sakgm beta-multiplier core

.subckt sakgm_core vdd vss pbias nbias vr core_ok t0 t1 t2 t3 t4 t5

* Junction areas are left at zero on every MOS below, so the kit's subcircuit computes them.

* NMOS pair, K = 4
xm1 nbias nbias vss vss sg13_lv_nmos w=6.3u l=4.1u ; 25.8 um2 unit, Vov near 0.2 V at 10 uA
xm2a m2_drain nbias vr vss sg13_lv_nmos w=6.3u l=4.1u ; M2 unit 1 of 4, same as M1 for K = 4
xm2b m2_drain nbias vr vss sg13_lv_nmos w=6.3u l=4.1u ; M2 unit 2 of 4, same as M1 for K = 4
xm2c m2_drain nbias vr vss sg13_lv_nmos w=6.3u l=4.1u ; M2 unit 3 of 4, same as M1 for K = 4
xm2d m2_drain nbias vr vss sg13_lv_nmos w=6.3u l=4.1u ; M2 unit 4 of 4, same as M1 for K = 4

* Cascodes
* Hold M2's drain and both PMOS drains steady against vdd, because the kit's long NMOS gains
* about 6% of current for 0.24 V more drain voltage and the PMOS about 1%.
xcascode_n pbias ncascode m2_drain vss sg13_lv_nmos w=20u l=4u ; low Vgs, saturated down to 1.08 V at tt
xcascode_b pbias pcascode pdiode_drain vdd sg13_lv_pmos w=48u l=1u ng=12 ; wide for low Vsg, matches xcascode_a
xcascode_a nbias pcascode pmirror_drain vdd sg13_lv_pmos w=48u l=1u ng=12 ; equal to xcascode_b, so both PMOS drains sit alike

* PMOS cascode bias
xpbias_diode pcascode pcascode vdd vdd sg13_lv_pmos w=2u l=4u ; Vsg sets the mirror Vsd near 0.2 V
xpbias_sink pcascode nbias vss vss sg13_lv_nmos w=1.6u l=4.1u ; quarter of M1, a quarter of the branch current

* NMOS cascode bias
xnbias_source1 ncascode pbias vdd vdd sg13_lv_pmos w=4u l=4u ; mirror unit 1 of 3, a quarter of the branch current
xnbias_source2 ncascode pbias vdd vdd sg13_lv_pmos w=4u l=4u ; mirror unit 2 of 3
xnbias_source3 ncascode pbias vdd vdd sg13_lv_pmos w=4u l=4u ; mirror unit 3 of 3
xnbias_upper ncascode ncascode ncascode_mid vss sg13_lv_nmos w=5u l=4u ; xcascode_n at a quarter of its width
xnbias_lower ncascode_mid ncascode_mid vss vss sg13_lv_nmos w=3.2u l=4.1u ; half an M1 unit, puts M2's Vds near 0.25 V

* PMOS diode on the M2 branch, 12 units, closed through xcascode_b
xdiode1 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch
xdiode2 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch
xdiode3 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch
xdiode4 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch
xdiode5 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch
xdiode6 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch
xdiode7 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch
xdiode8 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch
xdiode9 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch
xdiode10 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch
xdiode11 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch
xdiode12 pdiode_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; 16 um2 mirror unit, a twelfth of the branch

* PMOS mirror into M1, 12 units
xmirror1 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1
xmirror2 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1
xmirror3 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1
xmirror4 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1
xmirror5 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1
xmirror6 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1
xmirror7 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1
xmirror8 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1
xmirror9 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1
xmirror10 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1
xmirror11 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1
xmirror12 pmirror_drain pbias vdd vdd sg13_lv_pmos w=4u l=4u ; same unit as the diode, 1:1

* Fixed part of R, 17 units
xtop1 vr top1 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop2 top1 top2 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop3 top2 top3 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop4 top3 top4 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop5 top4 top5 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop6 top5 top6 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop7 top6 top7 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop8 top7 top8 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop9 top8 top9 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop10 top9 top10 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop11 top10 top11 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop12 top11 top12 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop13 top12 top13 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop14 top13 top14 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop15 top14 top15 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop16 top15 top16 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xtop17 top16 seg0 vss rppd w=2u l=2.62u ; trim unit, 4 LSB

* Bit 0 segment, four units in parallel
xbit0a seg0 seg1 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit0b seg0 seg1 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit0c seg0 seg1 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit0d seg0 seg1 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xshunt0 seg0 t0 seg1 vss sg13_lv_nmos w=256u l=0.13u ng=16 ; 16 fingers of 16 um, Ron a fixed fraction of its segment

* Bit 1 segment, two units in parallel
xbit1a seg1 seg2 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit1b seg1 seg2 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xshunt1 seg1 t1 seg2 vss sg13_lv_nmos w=128u l=0.13u ng=8 ; 8 fingers of 16 um, Ron a fixed fraction of its segment

* Bit 2 segment, one unit
xbit2 seg2 seg3 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xshunt2 seg2 t2 seg3 vss sg13_lv_nmos w=64u l=0.13u ng=4 ; 4 fingers of 16 um, Ron a fixed fraction of its segment

* Bit 3 segment, two units in series
xbit3a seg3 bit3 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit3b bit3 seg4 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xshunt3 seg3 t3 seg4 vss sg13_lv_nmos w=32u l=0.13u ng=4 ; 4 fingers of 8 um, Ron a fixed fraction of its segment

* Bit 4 segment, four units in series
xbit4a seg4 bit4a vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit4b bit4a bit4b vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit4c bit4b bit4c vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit4d bit4c seg5 vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xshunt4 seg4 t4 seg5 vss sg13_lv_nmos w=16u l=0.13u ng=2 ; 2 fingers of 8 um, Ron a fixed fraction of its segment

* Bit 5 segment at the ground end, eight units in series
* Place the MSB switch lowest, because its source then stays at vss and its Ron weighs 32 LSB.
xbit5a seg5 bit5a vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit5b bit5a bit5b vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit5c bit5b bit5c vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit5d bit5c bit5d vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit5e bit5d bit5e vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit5f bit5e bit5f vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit5g bit5f bit5g vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xbit5h bit5g vss vss rppd w=2u l=2.62u ; trim unit, 4 LSB
xshunt5 seg5 t5 vss vss sg13_lv_nmos w=8u l=0.13u ; one finger, Ron near 3% of its segment

* Start-up
* kick stays high only while nbias carries no current, and then pulls pbias and pcascode low.
xpullup kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u ; weak always-on pull-up, under 1 uA
xsense kick nbias vss vss sg13_lv_nmos w=1.5u l=4.1u ; quarter of M1, releases the start-up near 20% of the current
xkickcap vdd kick vdd vdd sg13_lv_pmos w=2u l=2u ; holds kick at vdd on a fast ramp
xstart_pbias pbias kick pbias_stack vss sg13_lv_nmos w=1u l=1u ; pulls pbias down while the core is dead
xstart_pbias2 pbias_stack kick vss vss sg13_lv_nmos w=1u l=1u ; stacked to cut the off-state leakage into pbias
xstart_pcascode pcascode kick pcascode_stack vss sg13_lv_nmos w=1u l=1u ; opens the PMOS cascodes while the core is dead
xstart_pcascode2 pcascode_stack kick vss vss sg13_lv_nmos w=1u l=1u ; stacked like the pbias pull-down

* Core status
xokp core_ok kick vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
xokn core_ok kick vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter

.ends sakgm_core
