danpong model: the Miller capacitor of the output stage, at the size the netlist gives
.include header.spice
.include miller_size.inc

XCC top 0 cap_cmim w={miller_w} l={miller_l}
VTOP top 0 dc 0 ac 1

.control
ac lin 1 100k 100k
let miller_f = imag(-i(vtop))/(2*pi*100e3)
print miller_f > miller.txt
.endc
.end
