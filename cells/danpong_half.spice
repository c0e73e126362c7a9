* danpong half: two transconductors, their switches and the gm steering
.subckt danpong_half INP INN X VZ ZERO ZEROB SIG SIGB ENH ENHB VMID VBP VBPC VBNC VDD VSS

XOTAN INP INM OUTN CAPN VZ TAILN CTAILN VBPC VBNC VDD VSS danpong_ota_n
XOTAP INP INM OUTP CAPP VZ TAILP CTAILP VBPC VBNC VDD VSS danpong_ota_p
XSW INP INN INM OUTN OUTP CAPN CAPP X VZ ZERO ZEROB SIG SIGB ENH ENHB VDD VSS danpong_switches

* gm steering: INP against VMID decides which pair gets the tail
XMS0 TS VBP VDD VDD sg13_hv_pmos w=8u l=4u          $ 2 uA master current
XMSP DP INP TS VDD sg13_hv_pmos w=16u l=1u          $ weak inversion, about 150 mV crossover
XMSW DN VMID TS VDD sg13_hv_pmos w=16u l=1u

* nMOS side tails
XDN DN DN VSS VSS sg13_hv_nmos w=2u l=4u
XTN TAILN DN VSS VSS sg13_hv_nmos w=13u l=4u        $ 13 uA main tail at full steering, fu near 4.5 MHz
XTNC CTAILN DN VSS VSS sg13_hv_nmos w=6.5u l=4u     $ half the main tail for the control pair

* pMOS side tails
XDP DP DP VSS VSS sg13_hv_nmos w=2u l=4u
XDPC DPP DP VSS VSS sg13_hv_nmos w=2u l=4u
XDPP DPP DPP VDD VDD sg13_hv_pmos w=8u l=4u
XTP TAILP DPP VDD VDD sg13_hv_pmos w=64u l=4u       $ 16 uA main tail: the hv pMOS pair has less gm/Id
XTPC CTAILP DPP VDD VDD sg13_hv_pmos w=32u l=4u     $ half the main tail for the control pair

* estimated wire loads
Cwire_outn OUTN VSS 10f
Cwire_outp OUTP VSS 10f

.ends danpong_half
