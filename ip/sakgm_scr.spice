* sakgm switched-capacitor reference
.subckt sakgm_scr vdd vss pbias vr clk sc_en ref_en strobe_en vsc_h vr_h strobe track

* gate the clock
xgate_nand clk_gated_n clk sc_en vdd vss sg13g2_nand2_1
xgate_inv clk_gated clk_gated_n vdd vss sg13g2_inv_1

* non-overlapping phases
* The two buffers in each feedback leg set the dead time between phases to about 0.3 ns.
xphi1_nor phi1 clk_gated_n phi2_late vdd vss sg13g2_nor2_1
xphi2_nor phi2 clk_gated phi1_late vdd vss sg13g2_nor2_1
xphi1_delay1 phi1_mid phi1 vdd vss sg13g2_buf_1
xphi1_delay2 phi1_late phi1_mid vdd vss sg13g2_buf_1
xphi2_delay1 phi2_mid phi2 vdd vss sg13g2_buf_1
xphi2_delay2 phi2_late phi2_mid vdd vss sg13g2_buf_1
xphi1_drive phi1_sw phi1_late vdd vss sg13g2_buf_2
xphi2_drive phi2_sw phi2_late vdd vss sg13g2_buf_2

* preamp equalize, in step with the hold
xtrack_drive track phi1_late vdd vss sg13g2_buf_1

* strobe late in phi2
* Six delay cells give the preamp time to settle on the held inputs, and the strobe ends with the
* undelayed phi2, so strobe_en rising early in phi1 can never open a strobe on tracking inputs.
* The delay spreads about 2.3 to 1 from slow and cold at 0.97 V to fast and hot, so more cells
* would squeeze the strobe at the slow end.
xstrobe_delay1 phi2_d1 phi2_late vdd vss sg13g2_dlygate4sd3_1
xstrobe_delay2 phi2_d2 phi2_d1 vdd vss sg13g2_dlygate4sd3_1
xstrobe_delay3 phi2_d3 phi2_d2 vdd vss sg13g2_dlygate4sd3_1
xstrobe_delay4 phi2_d4 phi2_d3 vdd vss sg13g2_dlygate4sd3_1
xstrobe_delay5 phi2_d5 phi2_d4 vdd vss sg13g2_dlygate4sd3_1
xstrobe_delay6 phi2_d6 phi2_d5 vdd vss sg13g2_dlygate4sd3_1
xstrobe_and strobe_raw phi2_d6 phi2 strobe_en vdd vss sg13g2_and3_1
xstrobe_drive strobe strobe_raw vdd vss sg13g2_buf_2

* sequence the copy's switches
* ref_pass is high only while ref_en and its delayed copy are both high, and ref_drive is low only
* while both are low. The gates thus leave pbias one delay cell before the pull-up acts as ref_en
* falls, and the pull-up lets go one delay cell before the gates rejoin pbias as ref_en rises.
xref_delay ref_late ref_en vdd vss sg13g2_dlygate4sd3_1
xref_pass_invert ref_pass_n ref_en ref_late vdd vss sg13g2_nand2_1
xref_pass ref_pass ref_pass_n vdd vss sg13g2_inv_1
xref_drive ref_drive ref_en ref_late vdd vss sg13g2_or2_1

* copy of the branch current
* Eleven units against the core's twelve set the copy to gm*R of the replica at code 32, so the
* calibrated gm lands on fclk*Cref. Same unit as the core mirror for matching.
* The units stay separate. Written as one device of eleven fingers, with the same junctions, they
* moved iout0 50 ns after done by 0.4% and gm_cref by 0.01 points at tt.
XMcopy1  copy copy_gate vdd vdd sg13_lv_pmos w=4u l=4u
XMcopy2  copy copy_gate vdd vdd sg13_lv_pmos w=4u l=4u
XMcopy3  copy copy_gate vdd vdd sg13_lv_pmos w=4u l=4u
XMcopy4  copy copy_gate vdd vdd sg13_lv_pmos w=4u l=4u
XMcopy5  copy copy_gate vdd vdd sg13_lv_pmos w=4u l=4u
XMcopy6  copy copy_gate vdd vdd sg13_lv_pmos w=4u l=4u
XMcopy7  copy copy_gate vdd vdd sg13_lv_pmos w=4u l=4u
XMcopy8  copy copy_gate vdd vdd sg13_lv_pmos w=4u l=4u
XMcopy9  copy copy_gate vdd vdd sg13_lv_pmos w=4u l=4u
XMcopy10 copy copy_gate vdd vdd sg13_lv_pmos w=4u l=4u
XMcopy11 copy copy_gate vdd vdd sg13_lv_pmos w=4u l=4u

* switch the copy at its gates
* With ref_en low the gates sit at vdd and the copy draws only leakage. On turn-on they take their
* charge from pbias while the output gates are held, and the core settles it.
* The pass switch is complementary, because pbias sits 0.44 to 0.48 V under vdd at tt and ff_hot,
* where an NMOS alone barely conducts, and near 0.43 V at ss_cold on 0.97 V, where a PMOS alone has
* no channel. At ss_cold both devices have about 0.54 V of drive, and a pair of 1 um read 169 kOhm,
* so the copy's gates followed pbias with about 0.3 us of lag and the step bench read 6 LSB there.
* A pair of 8 um reads 6.7 kOhm, 12 ns on the copy's gates.
XMpass_n pbias ref_pass copy_gate vss sg13_lv_nmos w=8u l=0.13u ng=2 ; 6.7 kOhm with XMpass_p at ss_cold
XMpass_p pbias ref_pass_n copy_gate vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; same width, so the gate edges' overlap charges cancel
XMpullup copy_gate ref_drive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; small, because the off gates may take tens of ns to reach vdd
* The drain switch closes before the gates rejoin and opens after they have left, so the copy's drain
* never moves while its gates are on pbias. It sits on the drain side, because in the source it would
* drop the copy's Vsg.
XMref copy ref_drive vsc vss sg13_lv_nmos w=2u l=0.13u ; NMOS, because the sense node sits near 0.1 V

* switched-capacitor resistor
* Cref = 2 pF at 1.5 fF/um2 (36.45 um square). The switches settle Cref to 8 tau within a phase at
* 0.97 V, slow and cold (Ron near 0.5 kOhm). With 1 um switches Cref was left 6% short of the sense
* node there and R_sc read 8% high.
XCref cref_top vss cap_cmim w=36.45u l=36.45u
XMs1 vsc phi1_sw cref_top vss sg13_lv_nmos w=3u l=0.13u
XMs2 cref_top phi2_sw vss vss sg13_lv_nmos w=3u l=0.13u
* Ch = 1 pF keeps a third of an error each cycle, so the node follows the copy current with
* about 18 ns of lag while the core settles after a code step. The node then ripples from about
* 0.7 to 2 times V1. The hold samples it at the end of phi1, but the node still rises there at
* about 2.3 mV/ns, and the track-and-hold below lags that rise (design notes, Held sense voltage
* under I/(fclk·Cref)), which the calibrated gm carries as about +2%.
XChold vsc vss cap_cmim w=25.8u l=25.8u

* matched track and hold
* Both sides see the same switch, capacitor and preamp gate, so the pedestals cancel. 216 fF keeps
* kT/C near 0.14 mV.
XMth_sc vsc phi1_sw vsc_h vss sg13_lv_nmos w=0.5u l=0.13u
XMth_r vr phi1_sw vr_h vss sg13_lv_nmos w=0.5u l=0.13u
XCth_sc vsc_h vss cap_cmim w=12u l=12u
XCth_r vr_h vss cap_cmim w=12u l=12u

* estimated wire load
Cwire_vsc vsc vss 20f
Cwire_phi1 phi1_sw vss 10f
Cwire_phi2 phi2_sw vss 10f
Cwire_track track vss 10f
Cwire_strobe strobe vss 10f
.ends sakgm_scr
