* danpong pMOS-input folded-cascode transconductor
* Complement of danpong_ota_n; the INP device again sits on the output branch.
* TAIL and CTAIL are sourced by the half's gm steering; with both at zero every current here is zero.
.subckt danpong_ota_p INP INM OUT SECP SECM TAIL CTAIL VBPC VBNC VDD VSS

* main pair, up to 10 uA tail
XM1 FA INM TAIL VDD sg13_hv_pmos w=96u l=1u ng=8  $ 8 uA, weak inversion for gm/Id
XM2 FB INP TAIL VDD sg13_hv_pmos w=96u l=1u ng=8

* control pair, copies the main pair's state
XM3 CD INP CTAIL VDD sg13_hv_pmos w=48u l=1u ng=4  $ half the main pair, same current density
XM4 CD INM CTAIL VDD sg13_hv_pmos w=48u l=1u ng=4
XMND CD CD VSS VSS sg13_hv_nmos w=5u l=4u  $ up to 8 uA, long for matching

* output sinks scaled by the control pair
XMB1 FA CD VSS VSS sg13_hv_nmos w=10u l=4u  $ 2x the diode: pair half plus fold
XMB2 FB CD VSS VSS sg13_hv_nmos w=10u l=4u
XMB3 ST CD VSS VSS sg13_hv_nmos w=2u l=4u  $ 2 uA secondary tail, gm ratio 1:5

* secondary pair, offset correction
XM5 PB SECP ST VSS sg13_hv_nmos w=4u l=2u  $ SECP drains on the output side for negative feedback
XM6 PA SECM ST VSS sg13_hv_nmos w=4u l=2u

* folding cascodes
XMC1 OA VBNC FA VSS sg13_hv_nmos w=5u l=1u
XMC2 OUT VBNC FB VSS sg13_hv_nmos w=5u l=1u

* low-voltage cascode mirror
XMPC1 OA VBPC PA VDD sg13_hv_pmos w=24u l=2u
XMPC2 OUT VBPC PB VDD sg13_hv_pmos w=24u l=2u
XMP1 PA OA VDD VDD sg13_hv_pmos w=32u l=4u  $ 8 uA fold plus secondary half
XMP2 PB OA VDD VDD sg13_hv_pmos w=32u l=4u

.ends danpong_ota_p
