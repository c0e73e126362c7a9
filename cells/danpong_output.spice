* danpong output stage: class-AB adaptive-biasing transconductor, Miller network, VZ buffer

.subckt danpong_output X OUT VZ VMID ENH ENHB RELH RELHB VBN VBNC VBP VBPC VDD VSS

* input pair, X side drives the sink, VMID side the source
XM1 P1 X TAIL VSS sg13_hv_nmos w=120u l=0.5u ng=12
XM2 P2 VMID TAIL VSS sg13_hv_nmos w=120u l=0.5u ng=12
XMT TAIL VBN VSS VSS sg13_hv_nmos w=24u l=4u ng=2

* pMOS branch loads and 20x source device
XMP1 P1 P1 VDD VDD sg13_hv_pmos w=48u l=0.4u ng=8  $ a twentieth of XMPO, matching XMP2
XMP2 P2 P2 VDD VDD sg13_hv_pmos w=48u l=0.4u ng=8
XMPO OUT P2 VDD VDD sg13_hv_pmos w=960u l=0.4u ng=160  $ sources 140 uA 0.1 V from VDD in triode with slow MOS at 85 C, stage gain about 5 there; at half the width 3.4, and the loop fell below 3 MHz

* X-side current folded down to the 20x sink device
XMP1C N1 P1 VDD VDD sg13_hv_pmos w=42u l=0.4u ng=7
XMN1 N1 N1 VSS VSS sg13_hv_nmos w=42u l=0.7u ng=6  $ a twentieth of XMNO
XMNO OUT N1 VSS VSS sg13_hv_nmos w=840u l=0.7u ng=120  $ width as XMPO, for the bottom rail; l = 0.7 um: at 0.5 um the drain-induced shift doubled its idle current at the top rail

* adaptive bias: A = (1/8)(4) = 0.5 times |I1 - I2| into the tail
XMP2C N2 P2 VDD VDD sg13_hv_pmos w=6u l=0.4u
XMN2 N2 N2 VSS VSS sg13_hv_nmos w=1u l=0.5u
XMS1P S1 P1 VDD VDD sg13_hv_pmos w=6u l=0.4u
XMS1N S1 N2 VSS VSS sg13_hv_nmos w=1u l=0.5u
XMD1 S1 S1 VSS VSS sg13_hv_nmos w=1u l=0.5u
XMA1 TAIL S1 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=4
XMS2P S2 P2 VDD VDD sg13_hv_pmos w=6u l=0.4u
XMS2N S2 N1 VSS VSS sg13_hv_nmos w=6u l=0.7u
XMD2 S2 S2 VSS VSS sg13_hv_nmos w=1u l=0.5u
XMA2 TAIL S2 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=4

* adaptive bias off in power-down
* With X at OUT and the tail off, XM1 alone would start the adaptive loop, 2 uA at ff_hot.
XMS1OFF S1 ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMS2OFF S2 ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u

* tails tied to VDD in power-down
* With their sinks off, TAIL and ZT would float at a level set by leakage (TAIL near 1.33 V).
* Tied to VSS, XM1 and XMZA would conduct from X, so they go to VDD, where every pair device is off.
XMTOFF TAIL ENH VDD VDD sg13_hv_pmos w=0.5u l=0.4u
XMZTOFF ZT ENH VDD VDD sg13_hv_pmos w=0.5u l=0.4u

* output devices off unless ENH and RELH
XMOFFP1 P2 ENH VDD VDD sg13_hv_pmos w=1u l=0.4u  $ small: its channel charge as ENH rises lifts P2, and XMPO's overlap puts it on OUT; XMOFFP2 holds P2 until release
XMOFFP2 P2 RELH VDD VDD sg13_hv_pmos w=4u l=0.4u
XMOFFN1 N1 ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u  $ small, as XMOFFP1
XMOFFN2 N1 RELHB VSS VSS sg13_hv_nmos w=4u l=0.45u

* X tied to OUT until release
* Tied to VMID, X rose with the bias after PD fell and Cc pushed 7 pC into the idle OUT.
* Tied to OUT, Cc holds no charge until release, whatever OUT's load does.
XMCLN X RELHB OUT VSS sg13_hv_nmos w=2u l=0.45u
XMCLP X RELH OUT VDD sg13_hv_pmos w=2u l=0.4u

* Miller network
XRZ X CZ VSS rppd w=1u l=6u  $ about 1.6 kOhm: past 1/gm of the output stage, the zero adds 8 degrees near 5 MHz
XCC CZ OUT cap_cmim w=57.7u l=57.7u

* VZ buffer
XMZA ZD X ZT VSS sg13_hv_nmos w=40u l=2u ng=4
XMZB VZ VZ ZT VSS sg13_hv_nmos w=40u l=2u ng=4
XMZT ZT VBN VSS VSS sg13_hv_nmos w=10u l=4u
XMZPD ZD ZD VDD VDD sg13_hv_pmos w=4u l=4u
XMZPO VZ ZD VDD VDD sg13_hv_pmos w=4u l=4u
XMZOFF VZ ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u

* wire loads
Cwire_x X VSS 30f
Cwire_out OUT VSS 50f

.ends danpong_output
