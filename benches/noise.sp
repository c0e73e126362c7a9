danpong noise: input-referred noise of the follower, switches static, estimated from .noise
* ngspice has no periodic noise analysis, so the sampled noise of the ping-pong is not included.
.include ../cells/danpong_half.spice
.include ../cells/danpong_core.spice

VDD vdd 0 {vdd}
VCORE vcore 0 {vcore}
* reference current through a kit mirror on its own supply, which limits the pin as a real source does
VIREF viref 0 {vdd}
* The set current comes from a -10 V bench rail through a resistor, a source with finite
* output resistance (6 MOhm): 2.0 uA at tt whatever VDD, as the mirror's Vsg is 1.2 V there,
* and by estimate within 3% where Vsg moves by 0.35 V at the corners. Every bench takes the
* same source (Design failures, Runs stopped by a NaN iterate).
VNEG vneg 0 -10
RSET gref vneg {(vdd-1.2+10)/2u}
XMREFD gref gref viref viref sg13_hv_pmos w=4u l=8u
XMREFO iref gref viref viref sg13_hv_pmos w=4u l=8u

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

* the signal half's offset capacitors held at VZ for DC through 100 Ohm, as in the loop bench
RHOLDAN xdut.xhalfa.capn xdut.vz 100
RHOLDAP xdut.xhalfa.capp xdut.vz 100

.control
* plain Newton from zero for the operating point
noise v(out) vin dec 10 1k 100k
setplot noise1
* meas does not run on a noise plot, so the density is read by index: point 10 is 10 kHz
let at_khz = frequency[10]/1e3
echo "density taken at $&at_khz kHz"
let density_nv = inoise_spectrum[10]*1e9
let density_1k_nv = inoise_spectrum[0]*1e9
echo "density_1k_nv = $&density_1k_nv"
if abs(at_khz - 10) < 0.01
  echo "density_nv = $&density_nv"
end
rusage all
.endc
.end
