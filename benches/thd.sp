danpong thd: follower with a 20 kHz input of VDD - 0.4 V peak-to-peak at mid-supply
.include ../cells/danpong_half.spice
.include ../cells/danpong_core.spice
.include sequencer_clocked.spice

* supplies ramp in 1 us with PD high, PD falls at 5.2 us, so that the bias lets CORE_RST go
* between two clock edges, as in the offset bench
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

* The sine starts at 14.5 us, after READY at 13.85 us, from mid-supply through 1 kOhm.
VIN vin 0 sin({vdd/2} {(vdd-0.4)/2} 20k 14.5u)
RIN vin inp 1k

VPD pd_src 0 pwl(0 0 1u {vcore} 5.2u {vcore} 5.201u 0)
RPD pd_src pd 100

XDUT inp out out iref ph1 ph2 ph3 ph4 rel en core_rst vdd vcore 0 danpong_core
XSEQ pd core_rst ph1 ph2 ph3 ph4 rel ready en vcore 0 danpong_sequencer_clocked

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
* restart the step small as the owner bit enters the phase gates. Without them a 1.3 ns step
* crossed that edge at ss_cold and the run stopped at 18.85 us (Design failures, Record
* benches over the run-time budget).
VPACEH pace_handover 0 pulse(0 1 16.35u 1n 1n 1n 2.5u)
RPACEH pace_handover 0 1k

* Charge floor ten times the default: the local truncation error of the many small
* nodes then sets no step shorter than the signal needs, which halves the run.
.option chgtol=1e-13
* Steps of up to 50 ns between handovers, where the sine alone sets them. With the default of
* 20 ns half the record's time points were that cap's.
.tran 20n 114.5u 0 50n uic
.save v(inp) v(out)

.control
* ngspice drops trtol to 1 when a deck has 'A' devices (the co-simulated
* sequencer); xtrtol puts back its usual 7, four times fewer steps at a handover
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata thd.txt v(inp) v(out)
rusage all
.endc
.end
