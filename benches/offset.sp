* offset bench: follower output minus input at 1.0 V
.include ../netlist/teak_buffer.spice

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0

* follower at 1.0 V into 2 pF
vsrc src 0 1.0
rsrc src in 1k
xdut vdd 0 in out out pd teak_buffer
cload out 0 2p

.control
op
let vos_mv = 1000*(v(out) - v(in))
print vos_mv
.endc
.end
