* danpong switch driver channel, VCORE to VDD with complementary outputs

.subckt danpong_driver IN OUT OUTB NOCORE VDD VCORE VSS

* NOCORE complement
XMnb_p nocore_b NOCORE VDD VDD sg13_hv_pmos w=0.6u l=0.4u  $ minimum, drives two gates
XMnb_n nocore_b NOCORE VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum, drives two gates

* level shifter
* The B side is pulled down by a common-gate device whose source is IN, so no
* complement of IN is needed at VCORE. Its current returns through the IN driver.
XMa_in a_s IN VSS VSS sg13_hv_nmos w=3u l=0.45u  $ beats XMa_p with 1.08 V on the gate at ss_cold
XMa_en ls_a nocore_b a_s VSS sg13_hv_nmos w=3u l=0.45u  $ series, same as XMa_in
XMb_cg b_s VCORE IN VSS sg13_hv_nmos w=6u l=0.45u  $ twice XMa_in to offset the IN driver's resistance
XMb_en ls_b nocore_b b_s VSS sg13_hv_nmos w=6u l=0.45u  $ series, same as XMb_cg
XMb_off ls_b NOCORE VSS VSS sg13_hv_nmos w=0.6u l=0.45u  $ full VDD on the gate, beats XMb_p easily
XMa_p ls_a ls_b VDD VDD sg13_hv_pmos w=0.5u l=1u  $ weak, so the pull-downs win at ss_cold
XMb_p ls_b ls_a VDD VDD sg13_hv_pmos w=0.5u l=1u  $ weak, so the pull-downs win at ss_cold

* first pseudodifferential stage
XM1a_p s1_a ls_a VDD VDD sg13_hv_pmos w=3u l=0.4u  $ 3:1 for equal edges
XM1a_n s1_a ls_a VSS VSS sg13_hv_nmos w=1u l=0.45u  $ light load on the level shifter
XM1b_p s1_b ls_b VDD VDD sg13_hv_pmos w=3u l=0.4u  $ as XM1a_p
XM1b_n s1_b ls_b VSS VSS sg13_hv_nmos w=1u l=0.45u  $ as XM1a_n
XM1x_pa s1_a s1_b VDD VDD sg13_hv_pmos w=2.5u l=0.4u  $ cross pair near the main strength pulls the edges together
XM1x_na s1_a s1_b VSS VSS sg13_hv_nmos w=0.7u l=0.45u  $ cross pair, as XM1x_pa
XM1x_pb s1_b s1_a VDD VDD sg13_hv_pmos w=2.5u l=0.4u  $ as XM1x_pa
XM1x_nb s1_b s1_a VSS VSS sg13_hv_nmos w=0.7u l=0.45u  $ as XM1x_na

* second pseudodifferential stage
XM2a_p OUTB s1_a VDD VDD sg13_hv_pmos w=10u l=0.4u  $ 100 fF in about 0.3 ns
XM2a_n OUTB s1_a VSS VSS sg13_hv_nmos w=3u l=0.45u  $ 100 fF in about 0.3 ns
XM2b_p OUT s1_b VDD VDD sg13_hv_pmos w=10u l=0.4u  $ as XM2a_p
XM2b_n OUT s1_b VSS VSS sg13_hv_nmos w=3u l=0.45u  $ as XM2a_n
XM2x_pa OUTB OUT VDD VDD sg13_hv_pmos w=8u l=0.4u  $ cross pair, sets the output skew
XM2x_na OUTB OUT VSS VSS sg13_hv_nmos w=2u l=0.45u  $ cross pair, sets the output skew
XM2x_pb OUT OUTB VDD VDD sg13_hv_pmos w=8u l=0.4u  $ as XM2x_pa
XM2x_nb OUT OUTB VSS VSS sg13_hv_nmos w=2u l=0.45u  $ as XM2x_na

.ends danpong_driver
