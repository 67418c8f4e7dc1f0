* trim_noclk bench: the trimmed buffer's start-up with its clock held low and
* its reset tied to the supply, the logic acting (design review V3): it must
* come up as a follower, with en low and the mid code

* the trimmed top, the logic's view and the leaf blocks, of which the
* configuration replaces those it lists
.include ../netlist/teak_buffer_trim.spice
.include ../netlist/teak_buffer_trim_analog.spice
.include ../netlist/teak_sar.spice
.include ../netlist/teak_bref.spice
.include ../netlist/teak_bcas.spice
.include ../netlist/teak_ota.spice
.include ../netlist/teak_cs.spice
.include ../netlist/teak_trim.spice
.include ../netlist/teak_cal.spice

* column load, 2 pF unless a row sets it
.param cload=2p

* supply ramps from zero in 1 us; rst_n rises with it, clk and cal stay low
vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd 0 0
vclk clk 0 0
vcal cal 0 0
rrst vdd rst_n 1k

* follower held at 1.0 V
vsrc src 0 1.0
rsrc src in 1k
xdut vdd 0 in out out pd clk rst_n cal done teak_buffer_trim
cload out 0 {cload}

.option method=gear
.tran 10n 30u 0 20n uic

.control
save v(out) v(xdut.en) v(done) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
run
meas tran v_final avg v(out) from=29u to=30u
let off_mv = 1000*(v_final - 1.0)
print off_mv

* last sample outside 1 % of the final value, from the end of the ramp
let outside = abs(v(out) - v_final) gt 0.01*v_final
let t_ready_us = 1e6*(vecmax(time*outside) - 1u)
if t_ready_us lt 0
  let t_ready_us = 0
end
print t_ready_us

* the logic's lines after the ramp: en and done never high, the code 100000
let after = time ge 1u
let en_max_v = vecmax(v(xdut.en)*after)
let done_max_v = vecmax(v(done)*after)
meas tran t5_v avg v(xdut.t5) from=29u to=30u
meas tran t0_v avg v(xdut.t0) from=29u to=30u
print en_max_v done_max_v t5_v t0_v
.endc
.end
