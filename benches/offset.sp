danpong offset: follower residual offset of each half over the common-mode range, climbing and descending
.include ../cells/danpong_half.spice
.include ../cells/danpong_core.spice
.include sequencer_clocked.spice

* PD falls at 5.2 us, after the power-on delay has run out at every corner. The bias cell
* then holds CORE_RST until VBN is up, 100 ns at tt and 150 ns at ss_cold, which falls
* between the clock's rising edges at 5.10 and 5.73 us, so the reset synchroniser takes the
* release on the 5.73 us edge and the phases run on the same schedule everywhere: READY at
* 13.85 us, handovers every 2.5 us from there. With PD at 5.0 us the release came within
* 2 ns of the 5.10 us edge (Design failures, Release of CORE_RST on a clock edge).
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

VPD pd_src 0 pwl(0 0 1u {vcore} 5.2u {vcore} 5.201u 0)
RPD pd_src pd 100

* VMID of this run, sampled at 12 us and held, so the levels near the steering
* crossover follow the corner and the sample
EHOLD vmid_copy 0 xdut.vmid 0 1
SHOLD vmid_copy held sample 0 hold_switch
CHOLD held 0 1n
VSAMPLE sample 0 pwl(0 1 12u 1 12.001u 0)
.model hold_switch sw(vt=0.5 ron=100 roff=1e15)

* input levels: each is VWEIGHT times the held VMID plus VABS. A level starts 200 ns after
* a handover and lasts three phases. The half that comes in first was zeroed at the
* previous level, and then each half carries one whole phase after zeroing at the new
* one, the first of them from 200 ns into its zeroing.
* Levels: 0.1 V, VMID - 100 mV, - 40 mV, + 40 mV, + 100 mV, VDD - 0.1 V, then down to VMID
* and 0.1 V. The 50 mV grid near VMID is the half bench's, which has the time for it.
.param first=21.55u span=7.5u edge=50n
VABS abs 0 pwl(0 0.1
+ {first+0*span} 0.1 {first+0*span+edge} -0.10
+ {first+1*span} -0.10 {first+1*span+edge} -0.04
+ {first+2*span} -0.04 {first+2*span+edge} 0.04
+ {first+3*span} 0.04 {first+3*span+edge} 0.10
+ {first+4*span} 0.10 {first+4*span+edge} {vdd-0.1}
+ {first+5*span} {vdd-0.1} {first+5*span+edge} 0
+ {first+6*span} 0 {first+6*span+edge} 0.1)
VWEIGHT weight 0 pwl(0 0
+ {first+0*span} 0 {first+0*span+edge} 1
+ {first+4*span} 1 {first+4*span+edge} 0
+ {first+5*span} 0 {first+5*span+edge} 1
+ {first+6*span} 1 {first+6*span+edge} 0)
BIN vin 0 v = v(abs) + v(weight)*v(held)
RIN vin inp 1k

* the state flops run in Icarus, the phase gates and delay chain stay transistors
XDUT inp out out iref ph1 ph2 ph3 ph4 rel_seq en core_rst vdd vcore 0 danpong_core
XSEQ pd core_rst ph1 ph2 ph3 ph4 rel_seq ready en vcore 0 danpong_sequencer_clocked

* load
RLOAD out mid 10k
CLOAD out mid 50p
VMIDL mid 0 pwl(0 0 1u {vdd/2})

* Gear integration: with the trapezoidal rule, ramps at ss_cold stopped on the edges of the
* VCORE detector near VDD = 0.8 V (timestep too small), where 1 ns steps pass with every node
* inside its rails and Gear passes (Design failures, Runs stopped by a NaN iterate)
.option method=gear
* Steps of at most 5 ns across the supply ramp and the wake-up, where a longer step across an
* edge of weakly powered logic lets Newton run away to a NaN iterate that no shorter step
* recovers from (Design failures, Runs stopped by a NaN iterate). The pulses drive nothing
* and only set a breakpoint every 10 ns, after each of which the steps start at a tenth of the
* gap and double, so that none passes 5 ns. A breakpoint every 12.5 ns let steps reach 6.4 ns
* (Design failures, Steps past the cap of the wake-up window).
VPACER pace_ramp 0 pulse(0 1 0 10n 10n 10n 40n 30)
RPACER pace_ramp 0 1k
VPACEW pace_wake 0 pulse(0 1 4.9u 10n 10n 10n 40n 240)
RPACEW pace_wake 0 1k
* Four breakpoints 1 ns apart from 0.46 ns before each later handover's clock edge, which
* restart the step small as the owner bit enters the phase gates. Without them the thd run at
* ss_cold took a 1.3 ns step across that edge and stopped at 18.85 us (Design failures, Record
* benches over the run-time budget).
VPACEH pace_handover 0 pulse(0 1 16.35u 1n 1n 1n 2.5u)
RPACEH pace_handover 0 1k
* A breakpoint every 1 ns from 5.25 to 5.45 us, across the bias cell's release of CORE_RST
* (5.30 us at tt, 5.35 us at ss_cold), where the run gate of the phase logic switches in 50 ps.
* With 5 ns steps, mismatch sample 3 at ss_cold stopped at 5.344 us: Newton ran the PH1
* driver's level shifter to -99 V (Design failures, Stop at the release of CORE_RST in offset).
VPACEL pace_release 0 pulse(0 1 5.25u 1n 1n 1n 4n 50)
RPACEL pace_release 0 1k

* Charge floor ten times the default: the local truncation error of the many small
* nodes then sets no step shorter than the signal needs.
.option chgtol=1e-13
.tran 10n 74u uic
.save v(vin) v(inp) v(out) v(ready) v(vdd) v(xdut.ph2h) v(held)

.control
* ngspice drops trtol to 1 when a deck has 'A' devices (the co-simulated
* sequencer); xtrtol puts back its usual 7
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.txt v(vin) v(inp) v(out) v(ready) v(vdd) v(xdut.ph2h) v(held)
rusage all
.endc
.end
