* danpong nMOS-input folded-cascode transconductor
* The INP device sits on the output branch, so X falls as INP rises (the output stage inverts).
* TAIL and CTAIL are sunk by the half's gm steering; with both at zero every current here is zero.
.subckt danpong_ota_n INP INM OUT SECP SECM TAIL CTAIL VBPC VBNC VDD VSS

* main pair, up to 10 uA tail
XM1 FA INM TAIL VSS sg13_hv_nmos w=48u l=1u ng=4  $ 6.5 uA, weak inversion for gm/Id
XM2 FB INP TAIL VSS sg13_hv_nmos w=48u l=1u ng=4

* control pair, copies the main pair's state
XM3 CD INP CTAIL VSS sg13_hv_nmos w=24u l=1u ng=2  $ half the main pair, same current density
XM4 CD INM CTAIL VSS sg13_hv_nmos w=24u l=1u ng=2
XMPD CD CD VDD VDD sg13_hv_pmos w=20u l=4u ng=2  $ up to 6.5 uA, long for matching

* output sources scaled by the control pair
XMT1 FA CD VDD VDD sg13_hv_pmos w=40u l=4u ng=4  $ 2x the diode: pair half plus fold
XMT2 FB CD VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XMT3 ST CD VDD VDD sg13_hv_pmos w=8u l=4u  $ 2 uA secondary tail, gm ratio 1:5

* secondary pair, offset correction
XM5 NB SECP ST ST sg13_hv_pmos w=8u l=2u           $ SECP drains on the output side; bulk on source for headroom
XM6 NA SECM ST ST sg13_hv_pmos w=8u l=2u

* folding cascodes
XMC1 OA VBPC FA VDD sg13_hv_pmos w=10u l=1u
XMC2 OUT VBPC FB VDD sg13_hv_pmos w=10u l=1u

* low-voltage cascode mirror
XMNC1 OA VBNC NA VSS sg13_hv_nmos w=6u l=2u
XMNC2 OUT VBNC NB VSS sg13_hv_nmos w=6u l=2u
XMN1 NA OA VSS VSS sg13_hv_nmos w=8u l=4u  $ 8 uA fold plus secondary half
XMN2 NB OA VSS VSS sg13_hv_nmos w=8u l=4u

.ends danpong_ota_n
