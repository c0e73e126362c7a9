danpong autozero: offset-cancellation loop of each transconductor, broken at the secondary gate
* Each transconductor zeroes with its minus input on INP and its output on the offset capacitor.
* The tails are the full steered currents that the half gives a transconductor at these common modes.

VDD vdd 0 {vdd}
VCORE vcore 0 {vcore}
* reference current through a kit mirror on its own supply, which limits the pin as a real source does
VIREF viref 0 {vdd}
ISET gref 0 2u
XMREFD gref gref viref viref sg13_hv_pmos w=4u l=8u
XMREFO iref gref viref viref sg13_hv_pmos w=4u l=8u
VENH enh 0 {vdd}
VENHB enhb 0 0
XBIAS iref enh enhb vbn vbnc vbp vbpc vmid nocore core_rst vdd vcore 0 danpong_bias

VCMN cmn 0 1.2
VCMP cmp 0 1.2
VVZ vz 0 1.4

* nMOS-input transconductor
XOTAN cmn cmn outn secn vz tailn ctailn vbpc vbnc vdd 0 danpong_ota_n
ITAILN tailn 0 13u
ICTAILN ctailn 0 6.5u
XCAPN secn vz cap_cmim w=57.5u l=57.5u
LBREAKN outn secn 1k
CBREAKN secn injn 1k
VINJN injn 0 dc 0 ac 1

* pMOS-input transconductor
XOTAP cmp cmp outp secp vz tailp ctailp vbpc vbnc vdd 0 danpong_ota_p
ITAILP vdd tailp 16u
ICTAILP vdd ctailp 8u
XCAPP secp vz cap_cmim w=57.5u l=57.5u
LBREAKP outp secp 1k
CBREAKP secp injp 1k
VINJP injp 0 dc 0 ac 0

.control
let worst = 1000
let points = 0
* nMOS-input side from 1.0 V to VDD - 0.1 V, pMOS-input side from 0.1 V to VDD - 1.3 V
foreach side n p
  * a bare n in an if is read as a vector name, so the side is compared as a string
  strcmp nside $side "n"
  if $nside = 0
    alter vinjn ac = 1
    alter vinjp ac = 0
    let cm = 1.0
    let cm_stop = vdd_param - 0.1
  else
    alter vinjn ac = 0
    alter vinjp ac = 1
    let cm = 0.1
    let cm_stop = vdd_param - 1.3
  end
  while cm <= cm_stop + 1e-3
    if $nside = 0
      alter vcmn dc = $&cm
    else
      alter vcmp dc = $&cm
    end
    ac dec 40 1k 1g
    if $nside = 0
      let gain = -v(outn)/v(secn)
    else
      let gain = -v(outp)/v(secp)
    end
    let mag = db(gain)
    let phase = 180 + cph(gain)*180/pi
    meas ac low find mag at=1k
    meas ac ugf when mag=0 fall=1
    meas ac margin find phase when mag=0 fall=1
    let ugf_mhz = ugf/1e6
    echo "ota $side cm $&cm V: dc gain $&low dB, ugf $&ugf_mhz MHz, margin $&margin deg"
    if margin < worst
      let worst = margin
    end
    let points = points + 1
    let cm = cm + 0.5
  end
end
echo "points = $&points"
echo "phase_margin_deg = $&worst"
rusage all
.endc
.csparam vdd_param={vdd}
.end
