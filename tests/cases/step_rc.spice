* step_rc: teak_buffer stand-in, RC of 10 ns

* unity buffer into 5 kOhm; with the bench's 2 pF the time constant is 10 ns
.subckt teak_buffer vdd vss in fb out pd
ebuffer drive vss in vss 1
rout drive out 5k
.ends teak_buffer
