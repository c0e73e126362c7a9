danpong model: output current of each OTA against input difference and common mode
.include header.spice
.include cells.spice
.include core.spice
.include fixture.inc

* static phases: half A carries the signal, half B zeroes, output released
VPH1 ph1 0 0
VPH2 ph2 0 {vcore}
VPH3 ph3 0 0
VPH4 ph4 0 {vcore}
VREL rel 0 {vcore}
VEN en 0 {vcore}

* X and every OTA output held at the quiescent X, so each source reads one OTA's current
.include quiescent.inc
.csparam vxq_param={vxq}
VXS xdut.x 0 {vxq}
VOUTS out 0 {vdd/2}
VONA xdut.xhalfa.outn 0 {vxq}
VOPA xdut.xhalfa.outp 0 {vxq}
VONB xdut.xhalfb.outn 0 {vxq}
VOPB xdut.xhalfb.outp 0 {vxq}

VCM inp 0 {vdd/2}
VD inp inn 0

* zeroing loop of half A's pairs: secondary gates driven apart from VZ
VCNA xdut.xhalfa.capn heldn 0 ac 1
VCPA xdut.xhalfa.capp heldp 0 ac 1
RCNA heldn xdut.vz 1m
RCPA heldp xdut.vz 1m
RINMA xdut.xhalfa.inm inp 1T

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* 0.1 V to VDD - 0.1 V, the range that the offset and the gm flatness are held over
let cmhigh = vdd_param - 0.1 + 1e-6
dc vd -20m 20m 2m vcm 0.1 $&cmhigh 0.1
wrdata transconductance_a.txt v(inp) v(inn) i(vona) i(vopa)

alter vph1 dc = $&vcore_param
alter vph2 dc = 0
alter vph3 dc = $&vcore_param
alter vph4 dc = 0
dc vd -20m 20m 2m vcm 0.1 $&cmhigh 0.1
wrdata transconductance_b.txt v(inp) v(inn) i(vonb) i(vopb)

* secondary transconductance, output conductance and offset capacitor of half A, mid-supply
alter vph1 dc = 0
alter vph2 dc = $&vcore_param
alter vph3 dc = 0
alter vph4 dc = $&vcore_param
dc vcna -5m 5m 1m
wrdata secondary_n.txt v(xdut.xhalfa.capn) i(vona)
dc vcpa -5m 5m 1m
wrdata secondary_p.txt v(xdut.xhalfa.capp) i(vopa)

* Both of half A's switches open: each OTA output sees only its own devices. 1 GOhm
* keeps the open inverting input at INP so that an operating point exists.
alter vph2 dc = 0
alter rinma = 1G
let outlow = vxq_param - 0.02
let outhigh = vxq_param + 0.02
set outlow = "$&outlow"
set outhigh = "$&outhigh"
dc vona $outlow $outhigh 5m
wrdata output_n.txt v(xdut.xhalfa.outn) i(vona)
dc vopa $outlow $outhigh 5m
wrdata output_p.txt v(xdut.xhalfa.outp) i(vopa)

* At 100 kHz each offset capacitor's node is a capacitance alone
alter vph2 dc = $&vcore_param
alter rinma = 1T
op
ac lin 1 100k 100k
let capacitor_n = imag(-i(vcna))/(2*pi*100e3)
let capacitor_p = imag(-i(vcpa))/(2*pi*100e3)
print capacitor_n capacitor_p > capacitor.txt
.endc
.end
