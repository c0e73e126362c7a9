* danpong output stage: gain of the adaptive-biasing positive-feedback loop

* supply and bias stand-ins for danpong_bias
Vdd vdd 0 {vdd}
Irefn vdd vbn 2u
Xbiasn vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
Irefp vbp 0 2u
Xbiasp vbp vbp vdd vdd sg13_hv_pmos w=8u l=4u
Vbnc vbnc 0 1.0
Vbpc vbpc 0 {vdd-1.0}
Vmid vmid 0 1.4
Ven enh 0 {vdd}
Venb enhb 0 0
Vrel relh 0 {vdd}
Vrelb relhb 0 0

* X swept open loop, both cells at the same point
Vx x 0 1.4
Vhalf half 0 {vdd/2}

Xout x out vz vmid enh enhb relh relhb vbn vbnc vbp vbpc vdd 0 danpong_output
Rload out half 10k
Cload out half 50p
Cvz vz 0 20p

Xopen x outo vzo vmid enh enhb relh relhb vbn vbnc vbp vbpc vdd 0 danpong_output
Rloado outo half 10k
Cloado outo half 50p
Cvzo vzo 0 20p

* The loop gain T is found from the tail node's impedance by Blackman's formula.
* Xopen has the gates of its adaptive mirrors held at AC ground, which nulls the
* loop without moving the operating point, so T = 1 - Zopen/Zclosed at 10 Hz.
Cbreak1 xopen.s1 0 1
Cbreak2 xopen.s2 0 1
Itest xout.tail 0 dc 0 ac 1
Itesto xopen.tail 0 dc 0 ac 1

.control
let npoints = 45
let xlow = 0.9
let xhigh = 2.0
let gains = vector(45)*0 - 1
let index = 0

* X sweep
while index < npoints
  let xnow = xlow + index*(xhigh - xlow)/(npoints - 1)
  alter vx dc = xnow
  destroy all
  ac lin 1 10 10
  let zclosed = v(xout.tail)
  let zopen = v(xopen.tail)
  let gains[index] = mag(1 - zopen/zclosed)
  let index = index + 1
end

* A point whose analysis failed keeps -1, and then no figure is printed.
let lowest = vecmin(gains)
if lowest ge 0
  let worst = vecmax(gains)
  echo "loop_gain = $&worst"
end

* CPU time from /proc, in USER_HZ (100 per second on Linux)
set ngpid = `cat /proc/self/stat | xargs -n1 | sed -n 4p | xargs -IQQ cat /proc/QQ/stat | xargs -n1 | sed -n 4p`
set utime = `xargs -n1 < /proc/$ngpid/stat | sed -n 14p`
set stime = `xargs -n1 < /proc/$ngpid/stat | sed -n 15p`
let cpu = ($utime + $stime)/100
echo "cpu_s = $&cpu"
.endc

.end
