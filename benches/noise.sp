danpong noise: input-referred noise of the follower, switches static, estimated from .noise
* ngspice has no periodic noise analysis, so the sampled noise of the ping-pong is not included.
.include ../cells/danpong_half.spice
.include ../cells/danpong_core.spice

VDD vdd 0 {vdd}
VCORE vcore 0 {vcore}
VIREF viref 0 {vdd}
IREF viref iref 2u

VPH1 ph1 0 0
VPH2 ph2 0 {vcore}
VPH3 ph3 0 0
VPH4 ph4 0 {vcore}
VREL rel 0 {vcore}
VEN en 0 {vcore}

VIN vin 0 dc {vdd/2} ac 1
RIN vin inp 1k
XDUT inp out out iref ph1 ph2 ph3 ph4 rel en core_rst vdd vcore 0 danpong_core

RLOAD out mid 10k
CLOAD out mid 50p
VMIDL mid 0 {vdd/2}

.control
noise v(out) vin dec 10 1k 100k
setplot noise1
meas noise density find inoise_spectrum at=10k
let density_nv = density*1e9
echo "density_nv = $&density_nv"
rusage all
.endc
.end
