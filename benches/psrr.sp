* psrr bench: supply rejection of the follower
.include ../netlist/teak_buffer.spice

* supply carries the AC test signal
vdd vdd 0 dc {vdd} ac 1
vpd pd 0 0

* follower at 1.0 V into 2 pF
vsrc src 0 1.0
rsrc src in 1k
xdut vdd 0 in out out pd teak_buffer
cload out 0 2p

.control
ac dec 10 1 100meg
let rej = -db(v(out))
meas ac psrr_1m find rej at=1meg
let psrr_dc_db = rej[0]
print psrr_dc_db psrr_1m
.endc
.end
