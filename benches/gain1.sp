* gain1 bench: first-stage gain A1 in the follower at in = 1.0 V
.include ../netlist/teak_buffer.spice

* blocks simulated from their schematics; teak_ota comes from the configuration
.include ../netlist/teak_bref.spice
.include ../netlist/teak_bcas.spice
.include ../netlist/teak_cs.spice

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0

* follower through 1 kOhm into 2 pF, fb wired to out
vsrc src 0 dc 1.0
rsrc src in 1k
xdut vdd 0 in fb out pd teak_buffer
cload out 0 2p

* AC in series with fb, so the pair sees a differential signal and no common mode
vfb fb out dc 0 ac 1

.control
op
let dc_mv = 1000*(v(out) - v(in))
print dc_mv
let dc_ok = abs(dc_mv) lt 10

* A1 = v(o1) / (v(in) - v(fb)) at 10 Hz
ac lin 1 10 10
let a1 = abs(v(xdut.o1)/(v(in) - v(fb)))
if op1.dc_ok
  let a1_db = db(a1)
  print a1_db
else
  echo "gain1: out is over 10 mV from in, no figure"
end
.endc
.end
