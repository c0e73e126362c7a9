danpong supply: quiescent current from VDD and VCORE over one ping-pong cycle after release
.include ../cells/danpong.spice

* supplies ramp from 0 V in 1 us with PD high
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

VIN vin 0 pwl(0 0 1u {vdd/2})
RIN vin inp 1k

VCLK clk_src 0 pulse(0 {vcore} 100n 1n 1n 311.5n 625n)
RCLK clk_src clk 100
VPD pd_src 0 pwl(0 0 1u {vcore} 1.5u {vcore} 1.501u 0)
RPD pd_src pd 100

XDUT inp out out iref clk pd ready vdd vcore 0 danpong

RLOAD out mid 10k
CLOAD out mid 50p
VMIDL mid 0 pwl(0 0 1u {vdd/2})

* Gear integration: with the trapezoidal rule, ramps at ss_cold stopped on the edges of the
* VCORE detector near VDD = 0.8 V (timestep too small), where 1 ns steps pass with every node
* inside its rails and Gear passes (Design failures, Runs stopped by a NaN iterate)
.option method=gear
.tran 20n 24u uic
.save v(ready) v(out) i(vdd) i(vcore)

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata supply.txt v(ready) i(vdd) i(vcore)
rusage all
.endc
.end
