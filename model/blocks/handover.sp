danpong model: charge that a handover leaves on the offset capacitors of the half that takes over
.include header.spice
.include cells.spice
.include core.spice
.include fixture.inc

* Half A zeroes and half B carries the signal until A takes over at 1 us. The switch
* that opens follows the edge, the one that closes follows 4 ns later, as from the
* sequencer's delay chain.
VPH1 ph1 0 pwl(0 {vcore} 1u {vcore} 1.001u 0)
VPH2 ph2 0 pwl(0 0 1.004u 0 1.005u {vcore})
VPH3 ph3 0 pwl(0 {vcore} 1u {vcore} 1.001u 0)
VPH4 ph4 0 pwl(0 0 1.004u 0 1.005u {vcore})
VREL rel 0 {vcore}
VEN en 0 {vcore}

* follower at mid-supply with the specified load
VIN vin 0 {vdd/2}
RIN vin inp 1k
VLOOP inn out 0
RLOAD out mid 10k
CLOAD out mid 50p
VMIDL mid 0 {vdd/2}

* Gear, as in the thd bench
.option method=gear

.control
* half A's capacitors hold only what zeroing and the handover leave on them
alter rholdan = 1T
alter rholdap = 1T
tran 1n 1.6u
set wr_singlescale
set wr_vecnames
option numdgt=9
let held_n = v(xdut.xhalfa.capn) - v(xdut.vz)
let held_p = v(xdut.xhalfa.capp) - v(xdut.vz)
wrdata handover.txt held_n held_p v(out)
.endc
.end
