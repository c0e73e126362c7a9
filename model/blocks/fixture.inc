* supplies and the reference current, as in the benches
VDD vdd 0 {vdd}
VCORE vcore 0 {vcore}
VIREF viref 0 {vdd}
VNEG vneg 0 -10
RSET gref vneg {(vdd-1.2+10)/2u}
XMREFD gref gref viref viref sg13_hv_pmos w=4u l=8u
XMREFO iref gref viref viref sg13_hv_pmos w=4u l=8u

XDUT inp inn out iref ph1 ph2 ph3 ph4 rel en core_rst vdd vcore 0 danpong_core

* Floating offset capacitors held at VZ, as in the loop bench
RHOLDAN xdut.xhalfa.capn xdut.vz 100
RHOLDAP xdut.xhalfa.capp xdut.vz 100
RHOLDBN xdut.xhalfb.capn xdut.vz 100
RHOLDBP xdut.xhalfb.capp xdut.vz 100

.csparam vdd_param={vdd}
.csparam vcore_param={vcore}
