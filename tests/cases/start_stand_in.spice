* start_stand_in: teak_buffer stand-in with a known start and known start-up current

* sense resistors and the benches' copy of them, 3 kOhm
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
rbody r0 r1 3k
.ends sky130_fd_pr__res_high_po

* start-up device: +50 uA from big_start to big_end, then -2 uA from late_start to late_end
* reference branch: ref_off while pd is high, 12.5 uA once it is low
.subckt teak_bref vdd vss pd
isu 0 su_sense pwl(0 0 {big_start} 0 {big_start+1n} 50u {big_end} 50u {big_end+1n} 0 {late_start} 0 {late_start+1n} -2u {late_end} -2u {late_end+1n} 0)
xrsu su_sense 0 0 sky130_fd_pr__res_high_po w=0.35 l=2
bref 0 ref_sense i = v(pd) > 0.9 ? ref_off : 12.5u
xrs ref_sense 0 0 sky130_fd_pr__res_high_po w=0.35 l=2
.ends teak_bref

* out runs to in + out_shift through 1 MOhm (2 us on the 2 pF load) once vdd is
* above 1.7 V with pd low
.subckt teak_buffer vdd vss in fb out pd
xref vdd vss pd teak_bref
btarget target vss v = (v(vdd) > 1.7 && v(pd) < 0.9) ? v(in) + out_shift : 0
rout target out 1meg
.ends teak_buffer
