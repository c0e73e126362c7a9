danpong half: residual offset of one half after auto-zero, loaded by the output stage, from 0.1 V to VDD - 0.1 V
.include ../cells/danpong_half.spice
.include ../cells/danpong_bias.spice
.include ../cells/danpong_driver.spice
.include ../cells/danpong_output.spice

* supplies ramp in 1 us, the bias is enabled at 1.5 us
VDD vdd 0 pwl(0 0 1u {vdd})
VCORE vcore 0 pwl(0 0 1u {vcore})
* reference current through a kit mirror on its own supply, which limits the pin as a real source does
VIREF viref 0 pwl(0 0 1u {vdd})
* The set current comes from a -10 V bench rail through a resistor, a source with finite
* output resistance (6 MOhm): 2.0 uA at tt whatever VDD, as the mirror's Vsg is 1.2 V there,
* and by estimate within 3% where Vsg moves by 0.35 V at the corners. The rail ramps with
* the supplies. An ideal source in its place stopped the supply run in its ramp at 0.21 us;
* runs still stop elsewhere (Design failures, Runs stopped by a NaN iterate).
VNEG vneg 0 pwl(0 0 1u -10)
RSET gref vneg {(vdd-1.2+10)/2u}
XMREFD gref gref viref viref sg13_hv_pmos w=4u l=8u
XMREFO iref gref viref viref sg13_hv_pmos w=4u l=8u

* phases at VCORE through 100 Ohm with 1 ns edges: the half zeroes from 5 us and
* carries the signal from 7.5 us, every 5 us, with 4 ns between the two as the
* sequencer's delay cells leave
VZERO zero_src 0 pulse(0 {vcore} 5u 1n 1n 2.495u 5u)
RZERO zero_src zero 100
VSIG sig_src 0 pulse(0 {vcore} 7.5u 1n 1n 2.495u 5u)
RSIG sig_src sig 100
VEN en_src 0 pwl(0 0 1.5u 0 1.501u {vcore})
REN en_src en 100
VREL rel_src 0 pwl(0 0 7.5u 0 7.501u {vcore})
RREL rel_src rel 100

XBIAS iref enh enhb vbn vbnc vbp vbpc vmid nocore core_rst vdd vcore 0 danpong_bias
XDRVZ zero zeroh zerohb nocore vdd vcore 0 danpong_driver
XDRVS sig sigh sighb nocore vdd vcore 0 danpong_driver
XDRVE en enh enhb nocore vdd vcore 0 danpong_driver
XDRVR rel relh relhb nocore vdd vcore 0 danpong_driver

* the half under test and its next stage, as a follower
XHALF inp out x vz zeroh zerohb sigh sighb enh enhb vmid vbp vbpc vbnc vdd 0 danpong_half
XOUT x out vz vmid enh enhb relh relhb vbn vbnc vbp vbpc vdd 0 danpong_output
RLOAD out mid 10k
CLOAD out mid 50p
VMIDL mid 0 pwl(0 0 1u {vdd/2})

* VMID of this run, sampled at 4.9 us and held for the levels near the crossover
EHOLD vmid_copy 0 vmid 0 1
SHOLD vmid_copy held sample 0 hold_switch
CHOLD held 0 1n
VSAMPLE sample 0 pwl(0 1 4.9u 1 4.901u 0)
.model hold_switch sw(vt=0.5 ron=100 roff=1e15)

* Each level starts 50 ns into a zeroing phase and lasts one cycle, so the half zeroes
* there and then carries the signal. Levels: 0.1 V, VMID - 150 mV to VMID + 150 mV in
* 50 mV steps, mid-supply and VDD - 0.1 V.
.param first=15.05u span=5u edge=50n
VABS abs 0 pwl(0 0.1
+ {first+0*span} 0.1 {first+0*span+edge} -0.15
+ {first+1*span} -0.15 {first+1*span+edge} -0.10
+ {first+2*span} -0.10 {first+2*span+edge} -0.05
+ {first+3*span} -0.05 {first+3*span+edge} 0
+ {first+4*span} 0 {first+4*span+edge} 0.05
+ {first+5*span} 0.05 {first+5*span+edge} 0.10
+ {first+6*span} 0.10 {first+6*span+edge} 0.15
+ {first+7*span} 0.15 {first+7*span+edge} {vdd/2}
+ {first+8*span} {vdd/2} {first+8*span+edge} {vdd-0.1})
VWEIGHT weight 0 pwl(0 0
+ {first+0*span} 0 {first+0*span+edge} 1
+ {first+7*span} 1 {first+7*span+edge} 0)
BIN vin 0 v = v(abs) + v(weight)*v(held)
RIN vin inp 1k

* Gear integration: with the trapezoidal rule, ramps at ss_cold stopped on the edges of the
* VCORE detector near VDD = 0.8 V (timestep too small), where 1 ns steps pass with every node
* inside its rails and Gear passes (Design failures, Runs stopped by a NaN iterate)
.option method=gear
.tran 10n 60.5u uic
.save v(vin) v(inp) v(out) v(sigh) v(held) v(vdd)

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata half.txt v(vin) v(inp) v(out) v(sigh) v(held) v(vdd)
rusage all
.endc
.end
