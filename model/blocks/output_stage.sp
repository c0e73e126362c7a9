danpong model: output stage current into OUT against X and OUT, and the capacitance at X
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

VIN inp 0 {vdd/2}
VINN inn 0 {vdd/2}
VXS xdut.x 0 {vdd/2} ac 1
VOUTS out 0 {vdd/2}

.control
* X from 0.8 V below to 0.5 V above mid-supply: from 0.5 V below to 0.4 V above, the
* stage current at ff_hot found no zero (model run at ff_hot on 2026-12-24)
let xlow = vdd_param/2 - 0.8
let xhigh = vdd_param/2 + 0.5
let outhigh = vdd_param - 0.1
dc vxs $&xlow $&xhigh 10m vouts 0.1 $&outhigh 0.3
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata output_stage.txt v(xdut.x) v(out) i(vouts)

* At 100 kHz X is a capacitance, Cc to the held OUT among it
op
ac lin 1 100k 100k
let x_f = -imag(i(vxs))/(2*pi*100e3)
print x_f > x_capacitance.txt
.endc
.end
