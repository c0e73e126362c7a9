danpong output_loop: gain of the output stage's adaptive-biasing positive-feedback loop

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

* the bias cell enabled, output released
VEN enh 0 {vdd}
VENB enhb 0 0
VREL relh 0 {vdd}
VRELB relhb 0 0
XBIAS iref enh enhb vbn vbnc vbp vbpc vmid nocore core_rst vdd vcore 0 danpong_bias

* X swept open loop around VMID, both cells at the same point
VX x 0 1.4
VHALF half 0 {vdd/2}

XOUT x out vz vmid enh enhb relh relhb vbn vbnc vbp vbpc vdd 0 danpong_output
RLOAD out half 10k
CLOAD out half 50p
CVZ vz 0 20p

XOPEN x outo vzo vmid enh enhb relh relhb vbn vbnc vbp vbpc vdd 0 danpong_output
RLOADO outo half 10k
CLOADO outo half 50p
CVZO vzo 0 20p

* The loop gain T is found from the tail node's impedance by Blackman's formula.
* XOPEN has the gates of its adaptive mirrors held at AC ground, which nulls the
* loop without moving the operating point, so T = 1 - Zopen/Zclosed at 10 Hz.
CBREAK1 xopen.s1 0 1
CBREAK2 xopen.s2 0 1
ITEST xout.tail 0 dc 0 ac 1
ITESTO xopen.tail 0 dc 0 ac 1

.control
* plain Newton from zero; the sweep is centred on the VMID of this run's bias
op
let vmid_now = v(vmid)
echo "vmid = $&vmid_now"
set vmid_now = "$&vmid_now"
setplot const
let npoints = 45
let xlow = $vmid_now - 0.55
let xhigh = $vmid_now + 0.55
let gains = vector(45)*0 - 1
let index = 0

* X sweep
while index < npoints
  let xnow = xlow + index*(xhigh - xlow)/(npoints - 1)
  alter vx dc = $&xnow
  destroy all
  ac lin 1 10 10
  let zclosed = v(xout.tail)
  let zopen = v(xopen.tail)
  let gain_now = mag(1 - zopen/zclosed)
  set gain_now = "$&gain_now"
  setplot const
  let gains[index] = $gain_now
  let index = index + 1
end

* A point whose analysis failed keeps -1, and then no figure is printed.
let lowest = vecmin(gains)
if lowest ge 0
  let worst = vecmax(gains)
  echo "loop_gain = $&worst"
end
rusage all
.endc

.end
