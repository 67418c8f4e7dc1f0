* pd bench: supply current in power-down
.include ../netlist/teak_buffer.spice

* supply ramps from zero with pd held high
vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd 0 pwl(0 0 1u {vdd})

* follower input held at 1.0 V, output left on its load
vsrc src 0 1.0
rsrc src in 1k
xdut vdd 0 in out out pd teak_buffer
cload out 0 2p

.control
save i(vdd) v(out)
tran 10n 20u 0 20n uic
meas tran i_supply avg i(vdd) from=19u to=20u
let idd_ua = -1e6*i_supply
print idd_ua
.endc
.end
