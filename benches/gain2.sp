* gain2 bench: second-stage gain in the follower at in = 1.0 V
.include ../netlist/teak_buffer.spice

* the other blocks as schematics; teak_cs comes from the configuration, extracted
.include ../netlist/teak_bref.spice
.include ../netlist/teak_bcas.spice
.include ../netlist/teak_ota.spice

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0

* follower through 1 kOhm into 2 pF, fb wired to out
vsrc src 0 dc 1.0
rsrc src in 1k
xdut vdd 0 in fb out pd teak_buffer
cload out 0 2p

* AC in series with fb, as in the first-stage gain bench
vfb fb out dc 0 ac 1

.control
op
let dc_mv = 1000*(v(out) - v(in))
print dc_mv

* A2 = |v(out) / v(o1)| at 10 Hz, nets only (the drawn stage is flat)
ac lin 1 10 10
let a2 = abs(v(out)/v(xdut.o1))

* report only while out holds within 10 mV of in
if abs(op1.dc_mv) lt 10
  let a2_db = db(a2)
  print a2_db
else
  echo "gain2: out is over 10 mV from in, no figure"
end
.endc
.end
