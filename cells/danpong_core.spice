* danpong analog core: bias, driver channels, two halves and the output stage
.subckt danpong_core INP INN OUT IREF PH1 PH2 PH3 PH4 REL EN CORE_RST VDD VCORE VSS

XBIAS IREF ENH ENHB VBN VBNC VBP VBPC VMID NOCORE CORE_RST VDD VCORE VSS danpong_bias

* driver channels, one per phase
XDRV1 PH1 PH1H PH1HB NOCORE VDD VCORE VSS danpong_driver
XDRV2 PH2 PH2H PH2HB NOCORE VDD VCORE VSS danpong_driver
XDRV3 PH3 PH3H PH3HB NOCORE VDD VCORE VSS danpong_driver
XDRV4 PH4 PH4H PH4HB NOCORE VDD VCORE VSS danpong_driver
XDRVR REL RELH RELHB NOCORE VDD VCORE VSS danpong_driver
XDRVE EN ENH ENHB NOCORE VDD VCORE VSS danpong_driver

* half A zeroes on PH1 and carries the signal on PH2, half B on PH4 and PH3
XHALFA INP INN X VZ PH1H PH1HB PH2H PH2HB ENH ENHB VMID VBP VBPC VBNC VDD VSS danpong_half
XHALFB INP INN X VZ PH4H PH4HB PH3H PH3HB ENH ENHB VMID VBP VBPC VBNC VDD VSS danpong_half

XOUT X OUT VZ VMID ENH ENHB RELH RELHB VBN VBNC VBP VBPC VDD VSS danpong_output

* estimated wire loads between the blocks
Cwire_x X VSS 40f
Cwire_vz VZ VSS 60f
Cwire_inn INN VSS 30f
Cwire_inp INP VSS 30f
Cwire_out OUT VSS 60f

.ends danpong_core
