danpong follow: whole circuit as a unity-gain follower at mid-supply, from power-down release
.include ../cells/danpong_half.spice
.include ../cells/danpong_core.spice
.include ../build/sequencer/danpong_sequencer_cosim.spice

* supplies
* The run starts from 0 V everywhere: the supplies ramp in 1 us with PD high.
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

* input at mid-supply through 1 kOhm
VIN vin 0 pwl(0 0 1u {vdd/2})
RIN vin inp 1k

* clock 1.6 MHz and power-down through 100 Ohm, 1 ns edges
VCLK clk_src 0 pulse(0 {vcore} 100n 1n 1n 311.5n 625n)
RCLK clk_src clk 100
* PD falls at 5.2 us, after the power-on delay has let CORE_RST go at every corner, and the
* bias then lets it go between two clock edges, as in the offset bench. With PD falling at
* 1.5 us the power-on release came with the clock running, and at the crossing ff_hot_3v0 a
* 10 ns step across it ran Newton away from a phase gate (Design failures, Steps past the cap
* of the wake-up window).
VPD pd_src 0 pwl(0 0 1u {vcore} 5.2u {vcore} 5.201u 0)
RPD pd_src pd 100

* the state flops run in Icarus, the phase gates and delay chain stay transistors
XDUT inp out out iref ph1 ph2 ph3 ph4 rel en core_rst vdd vcore 0 danpong_core
XSEQ clk pd core_rst ph1 ph2 ph3 ph4 rel ready en vcore 0 danpong_sequencer_cosim

* load
RLOAD out mid 10k
CLOAD out mid 50p
VMIDL mid 0 pwl(0 0 1u {vdd/2})

* Gear integration: with the trapezoidal rule, ramps at ss_cold stopped on the edges of the
* VCORE detector near VDD = 0.8 V (timestep too small), where 1 ns steps pass with every node
* inside its rails and Gear passes (Design failures, Runs stopped by a NaN iterate)
.option method=gear

* Steps of at most 5 ns across the supply ramp and the wake-up, where a longer step across an
* edge of weakly powered logic or a node of the halves slewing as the bias starts lets Newton
* run away to a NaN iterate that no shorter step recovers from (Design failures, Runs stopped
* by a NaN iterate). The pulses drive nothing and only set a breakpoint every 10 ns, after
* each of which the steps start at a tenth of the gap and double, so that none passes 5 ns.
VPACER pace_ramp 0 pulse(0 1 0 10n 10n 10n 40n 30)
RPACER pace_ramp 0 1k
VPACEW pace_wake 0 pulse(0 1 4.9u 10n 10n 10n 40n 240)
RPACEW pace_wake 0 1k
* A breakpoint every 1 ns from 5.25 to 5.45 us, across the bias cell's release of CORE_RST,
* where the run gate of the phase logic switches in 50 ps. With 5 ns steps the run at ss_cold
* stopped at 5.347 us (Design failures, Stop at the release of CORE_RST in offset).
VPACEL pace_release 0 pulse(0 1 5.25u 1n 1n 1n 4n 50)
RPACEL pace_release 0 1k
* READY at 13.85 us, and two cycles from the first handover 1 us after it
.tran 10n 26.5u uic
.save v(inp) v(out) v(ready) v(vdd) v(xdut.ph1h) v(xdut.ph1hb) v(xdut.ph2h) v(xdut.ph2hb)
+ v(xdut.ph3h) v(xdut.ph3hb) v(xdut.ph4h) v(xdut.ph4hb)

.control
* ngspice drops trtol to 1 when a deck has 'A' devices (the co-simulated
* sequencer); xtrtol puts back its usual 7, four times fewer steps at a handover
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata follow.txt v(inp) v(out) v(ready) v(vdd) v(xdut.ph1h) v(xdut.ph1hb) v(xdut.ph2h) v(xdut.ph2hb) v(xdut.ph3h) v(xdut.ph3hb) v(xdut.ph4h) v(xdut.ph4hb)
rusage all
.endc
.end
