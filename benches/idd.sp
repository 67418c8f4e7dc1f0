* idd bench: supply current of the follower, from a transient
.include ../netlist/teak_buffer.spice

* supply ramps from zero so the reference starts as in use
vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd 0 0

* follower at 1.0 V
vsrc src 0 1.0
rsrc src in 1k
xdut vdd 0 in out out pd teak_buffer
cload out 0 2p

.control
save v(out) v(in) i(vdd)
tran 10n 20u 0 20n uic
meas tran v_out avg v(out) from=19u to=20u
meas tran i_supply avg i(vdd) from=19u to=20u
let off_mv = 1000*(v_out - 1.0)
print off_mv

* report only a working follower: a dead one draws little
if abs(off_mv) lt 10
  let idd_ua = -1e6*i_supply
  print idd_ua
else
  echo "idd: out is over 10 mV from in, no idd_ua"
end
.endc
.end
