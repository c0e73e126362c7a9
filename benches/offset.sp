danpong offset: follower residual offset per half, common mode 0.1 V to VDD - 0.1 V
.include ../cells/danpong_half.spice
.include ../cells/danpong_core.spice
.include ../build/sequencer/danpong_sequencer_cosim.spice

* supplies ramp in 1 us with PD high, PD falls at 1.5 us; READY rises near 11.35 us
* and the halves hand over every 2.5 us from 13.85 us at tt
VDD vdd 0 pwl(0 0 1u {vdd})
VCORE vcore 0 pwl(0 0 1u {vcore})
VIREF viref 0 pwl(0 0 1u {vdd})
IREF viref iref pwl(0 0 1u 2u)

* The input dwells at 0.1 V from power-up until two ping-pong cycles after READY,
* then climbs in steps of 0.2 V every 5 us (one cycle), each 1 us before a handover,
* to VDD - 0.1 V; the last levels repeat VDD - 0.1 V where VDD is below 3.6 V.
VIN vin 0 pwl(0 0
+ 1u 0.1
+ 22.85u 0.1
+ 22.90u {min(0.3, vdd-0.1)}
+ 27.85u {min(0.3, vdd-0.1)}
+ 27.90u {min(0.5, vdd-0.1)}
+ 32.85u {min(0.5, vdd-0.1)}
+ 32.90u {min(0.7, vdd-0.1)}
+ 37.85u {min(0.7, vdd-0.1)}
+ 37.90u {min(0.9, vdd-0.1)}
+ 42.85u {min(0.9, vdd-0.1)}
+ 42.90u {min(1.1, vdd-0.1)}
+ 47.85u {min(1.1, vdd-0.1)}
+ 47.90u {min(1.3, vdd-0.1)}
+ 52.85u {min(1.3, vdd-0.1)}
+ 52.90u {min(1.5, vdd-0.1)}
+ 57.85u {min(1.5, vdd-0.1)}
+ 57.90u {min(1.7, vdd-0.1)}
+ 62.85u {min(1.7, vdd-0.1)}
+ 62.90u {min(1.9, vdd-0.1)}
+ 67.85u {min(1.9, vdd-0.1)}
+ 67.90u {min(2.1, vdd-0.1)}
+ 72.85u {min(2.1, vdd-0.1)}
+ 72.90u {min(2.3, vdd-0.1)}
+ 77.85u {min(2.3, vdd-0.1)}
+ 77.90u {min(2.5, vdd-0.1)}
+ 82.85u {min(2.5, vdd-0.1)}
+ 82.90u {min(2.7, vdd-0.1)}
+ 87.85u {min(2.7, vdd-0.1)}
+ 87.90u {min(2.9, vdd-0.1)}
+ 92.85u {min(2.9, vdd-0.1)}
+ 92.90u {min(3.1, vdd-0.1)}
+ 97.85u {min(3.1, vdd-0.1)}
+ 97.90u {min(3.3, vdd-0.1)}
+ 102.85u {min(3.3, vdd-0.1)}
+ 102.90u {min(3.5, vdd-0.1)})
RIN vin inp 1k

VCLK clk_src 0 pulse(0 {vcore} 100n 1n 1n 311.5n 625n)
RCLK clk_src clk 100
VPD pd_src 0 pwl(0 0 1u {vcore} 1.5u {vcore} 1.501u 0)
RPD pd_src pd 100

* the state flops run in Icarus, the phase gates and delay chain stay transistors
XDUT inp out out iref ph1 ph2 ph3 ph4 rel en core_rst vdd vcore 0 danpong_core
XSEQ clk pd core_rst ph1 ph2 ph3 ph4 rel ready en vcore 0 danpong_sequencer_cosim

* load
RLOAD out mid 10k
CLOAD out mid 50p
VMIDL mid 0 pwl(0 0 1u {vdd/2})

.tran 10n 109u uic
* trapezoidal steps, as in the thd bench, to hold the record under 5 CPU-minutes
.options method=trap
.save v(vin) v(inp) v(out) v(ready) v(vdd) v(xdut.ph2h)

.control
* ngspice drops trtol to 1 when a deck has 'A' devices (the co-simulated
* sequencer); xtrtol puts back its usual 7
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.txt v(vin) v(inp) v(out) v(ready) v(vdd) v(xdut.ph2h)
rusage all
.endc
.end
