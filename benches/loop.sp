danpong loop: follower loop gain of either half, switches static, 0.1 V to VDD - 0.1 V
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

* static phases: half A carries the signal, half B zeroes (swapped by alter below)
VPH1 ph1 0 0
VPH2 ph2 0 {vcore}
VPH3 ph3 0 0
VPH4 ph4 0 {vcore}
VREL rel 0 {vcore}
VEN en 0 {vcore}

VIN inp 0 {vdd/2}
XDUT inp inn out iref ph1 ph2 ph3 ph4 rel en core_rst vdd vcore 0 danpong_core

RLOAD out mid 10k
CLOAD out mid 50p
VMIDL mid 0 {vdd/2}

* The offset capacitors of the half in the signal path float for DC. In a run they hold
* what zeroing left, which with matched devices is VZ, so 100 Ohm holds them there; at AC
* it only stands for the 5 pF that ties each secondary gate to VZ. A hold of 1 TOhm lost
* to the open zeroing switches' leakage of a few nS at ff_hot and moved the gates.
* With 1 Ohm the gmin stepping stalled near 1 nS at ss_cold and lost three points (Design
* failures, Loop points lost at ss_cold). 100 Ohm gives the same figures within 0.001 deg.
* The zeroing half's capacitors sit in their own closed loops and are left free.
RHOLDAN xdut.xhalfa.capn xdut.vz 100
RHOLDAP xdut.xhalfa.capp xdut.vz 100
RHOLDBN xdut.xhalfb.capn xdut.vz 1T
RHOLDBP xdut.xhalfb.capp xdut.vz 1T

* loop broken at INN: closed for DC through LBREAK, AC injected through CBREAK
LBREAK out inn 1k
CBREAK inn inj 1k
VINJ inj 0 dc 0 ac 1

.control
* Each point starts from plain Newton on the ac's own operating point. Every old plot is
* destroyed first, so a point whose analysis fails leaves no plot and is counted as failed.
let pm_worst = 1000
let fu_worst = 1e12
let failed = 0
let points = 0
set wr_singlescale
set wr_vecnames
foreach half 1 2
  if $half = 2
    alter vph1 dc = $&vcore_param
    alter vph2 dc = 0
    alter vph3 dc = $&vcore_param
    alter vph4 dc = 0
    alter rholdan = 1T
    alter rholdap = 1T
    alter rholdbn = 100
    alter rholdbp = 100
  end
  let cm = 0.1
  while cm < vdd_param - 0.05
    alter vin dc = $&cm
    destroy all
    ac dec 40 1k 100meg
    strcmp stale "$curplot" "const"
    if $stale = 0
      echo "half $half cm $&cm V: no operating point"
      let failed = failed + 1
    else
      let gain = -v(out)/v(inn)
      let mag = db(gain)
      * cph is continuous but may start a turn away: bring its first point into (-180, 180]
      let phase = cph(gain)*180/pi
      let turns = floor((phase[0] + 180)/360)
      let phase = phase - 360*turns
      let low_gain = mag[0]
      let fu = -1
      let pm = -1000
      meas ac fu when mag=0 fall=1
      meas ac phase_fu find phase when mag=0 fall=1
      let pm = 180 + phase_fu
      let fu_mhz = fu/1e6
      echo "half $half cm $&cm V: fu $&fu_mhz MHz, margin $&pm deg, gain at 1 kHz $&low_gain dB"
      * the running worst lives in the const plot, which destroy leaves alone
      set fu_now = "$&fu_mhz"
      set pm_now = "$&pm"
      * Bode record of the worst margin so far, rewritten at each new worst
      if $pm_now < pm_worst
        let common_mode = 0*mag + cm
        let signal_half = 0*mag + $half
        wrdata loop_worst.txt mag phase common_mode signal_half
      end
      setplot const
      if $fu_now < 0
        let failed = failed + 1
      end
      if $pm_now < pm_worst
        let pm_worst = $pm_now
      end
      if $fu_now < fu_worst
        let fu_worst = $fu_now
      end
    end
    let points = points + 1
    let cm = cm + 0.1
  end
end
echo "points = $&points"
echo "failed_points = $&failed"
if failed = 0
  echo "phase_margin_deg = $&pm_worst"
  echo "unity_gain_mhz = $&fu_worst"
end
rusage all
.endc
.csparam vdd_param={vdd}
.csparam vcore_param={vcore}
.end
