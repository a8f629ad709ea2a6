* sakgm StrongARM latch

.subckt sakgm_latch vdd vss inp inn strobe q

* Invert the strobe
Xstrobe strobe_n strobe vdd vss sg13g2_inv_1

* Clocked tail
* Keep the tail switch small. The tail node then settles lower, the input pair runs at a lower
* overdrive with more gain before regeneration, and the kick into the preamp outputs is smaller.
XMtail tail strobe_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ weak on purpose, see above

* Input pair
XMinp sidep inp tail vdd sg13_lv_pmos w=16u l=0.25u ng=2 $ 4 um2, sigma(Vth) 1.1 mV, wide for gm/Id in the first phase
XMinn siden inn tail vdd sg13_lv_pmos w=16u l=0.25u ng=2 $ matched to XMinp

* Cross-coupled pairs
* The side driven by inn rises when inp > inn, so that side is named decp.
XMcrossp decn decp sidep vdd sg13_lv_pmos w=4u l=0.25u ng=1 $ 1 um2, larger sizes raise the regeneration pair's share
XMcrossn decp decn siden vdd sg13_lv_pmos w=4u l=0.25u ng=1 $ matched to XMcrossp
XMregenp decn decp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 $ 2 um2, its Vth is compared with the first-phase split
XMregenn decp decn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 $ matched to XMregenp

* Reset to ground
XMresetp decp strobe_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clears the output within the low strobe
XMresetn decn strobe_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matched to XMresetp
XMresetsp sidep strobe_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clears the inner node against memory
XMresetsn siden strobe_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matched to XMresetsp

* Buffer the outputs
* Drive the SR latch through inverters, because a NOR latch on the outputs loads them by its state
* and leaves about 0.9 mV of memory on these inputs between decisions.
Xbufferp setn decp vdd vss sg13g2_inv_1
Xbuffern resetn decn vdd vss sg13g2_inv_1

* Hold the decision
Xholdq q setn qn vdd vss sg13g2_nand2_1
Xholdqn qn resetn q vdd vss sg13g2_nand2_1

* Estimated wire load to the logic
Cwire q vss 5f

.ends sakgm_latch
