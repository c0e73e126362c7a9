* danpong switch driver channel, VCORE to VDD with complementary outputs

.subckt danpong_driver IN OUT OUTB NOCORE VDD VCORE VSS

* level shifter
* IN pulls ls_a down, and the common-gate device pulls ls_b down while IN is low, so no
* complement of IN is needed at VCORE. Its current returns through the IN driver.
* NOCORE pulls ls_b down in parallel. An enable in series with the pull-downs left both
* sides weak while NOCORE moved, and the pair then held its state against NOCORE.
* The pMOS pair is 1 um wide because with 0.5 um ls_b settled late in a DC solution and
* every channel flipped there, which stopped gmin stepping at INP = 0.1 V.
XMa_in ls_a IN VSS VSS sg13_hv_nmos w=4u l=0.45u  $ beats XMa_p with 1.08 V on the gate at ss_cold
XMb_cg ls_b VCORE IN VSS sg13_hv_nmos w=8u l=0.45u  $ twice XMa_in to offset the IN driver's resistance
XMb_off ls_b NOCORE VSS VSS sg13_hv_nmos w=2u l=0.45u  $ full VDD on the gate, beats XMb_p at every corner
XMa_p ls_a ls_b VDD VDD sg13_hv_pmos w=1u l=1u  $ weak, so the pull-downs win at ss_cold
XMb_p ls_b ls_a VDD VDD sg13_hv_pmos w=1u l=1u  $ as XMa_p

* ls_b alone drives both outputs, through one inverter on one side and an always-on pass
* gate of the same delay on the other. There is no cross-coupled pair after the level
* shifter. The pairs used to set the skew held a state against their input at DC.
* OUT rises 0.3 ns later than it falls at tt and ff_hot, which adds to the non-overlap at
* the switch gates. At ss_cold the fall is 0.2 ns later, because the common-gate pull-down
* works through the IN driver.
XM1_p mid ls_b VDD VDD sg13_hv_pmos w=3u l=0.4u  $ 3:1 for equal edges
XM1_n mid ls_b VSS VSS sg13_hv_nmos w=1u l=0.45u  $ light load on the level shifter

* complementary split
XMt_n gate_out VDD mid VSS sg13_hv_nmos w=1u l=0.45u  $ always on, delay matched to XM2
XMt_p gate_out VSS mid VDD sg13_hv_pmos w=2u l=0.4u  $ always on, delay matched to XM2
XM2_p gate_outb mid VDD VDD sg13_hv_pmos w=4.5u l=0.4u  $ set against the pass gate, skew under 35 ps
XM2_n gate_outb mid VSS VSS sg13_hv_nmos w=1u l=0.45u  $ as XM2_p

* output inverters
XM3a_p OUT gate_out VDD VDD sg13_hv_pmos w=10u l=0.4u  $ 100 fF in about 0.3 ns
XM3a_n OUT gate_out VSS VSS sg13_hv_nmos w=3u l=0.45u  $ 100 fF in about 0.3 ns
XM3b_p OUTB gate_outb VDD VDD sg13_hv_pmos w=10u l=0.4u  $ as XM3a_p
XM3b_n OUTB gate_outb VSS VSS sg13_hv_nmos w=3u l=0.45u  $ as XM3a_n

.ends danpong_driver
