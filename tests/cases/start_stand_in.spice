* start_stand_in: teak_buffer stand-in with a known start and known start-up current

* level-1 devices under the kit's names, so that the benches' probes resolve
.model stand_in_nmos nmos level=1 vto=0.5 kp=100u lambda=0
.subckt sky130_fd_pr__nfet_01v8 d g s b
vbulk bulk 0 -2
msky130_fd_pr__nfet_01v8 d g s bulk stand_in_nmos w=1u l=1u
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
vbulk bulk 0 -2
msky130_fd_pr__nfet_01v8_lvt d g s bulk stand_in_nmos w=1u l=1u
.ends sky130_fd_pr__nfet_01v8_lvt

* start-up device: +50 uA from big_start to big_end, then -2 uA from late_start to late_end
* reference device: its gate sits at gate_off while pd is high
.subckt teak_bref vdd vss pd
vdrain drain 0 pwl(0 0 {big_start} 0 {big_start+1n} 1 {big_end} 1 {big_end+1n} 0 {late_start} 0 {late_start+1n} -1 {late_end} -1 {late_end+1n} 0)
vgate gate 0 pwl(0 0 {big_start} 0 {big_start+1n} 1.5 {big_end} 1.5 {big_end+1n} 0 {late_start} 0 {late_start+1n} -0.3 {late_end} -0.3 {late_end+1n} 0)
xmsu drain gate 0 0 sky130_fd_pr__nfet_01v8
bref_gate rgate 0 v = v(pd) > 0.9 ? gate_off : 1.0
vref_drain rdrain 0 1
xmn1 rdrain rgate 0 0 sky130_fd_pr__nfet_01v8_lvt
.ends teak_bref

* out runs to in + out_shift through 1 MOhm (2 us on the 2 pF load) once vdd is
* above 1.7 V with pd low
.subckt teak_buffer vdd vss in fb out pd
xref vdd vss pd teak_bref
btarget target vss v = (v(vdd) > 1.7 && v(pd) < 0.9) ? v(in) + out_shift : 0
rout target out 1meg
.ends teak_buffer
