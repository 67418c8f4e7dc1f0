* step_rc_offset: RC stand-in that settles 3 mV above its input

.subckt teak_buffer vdd vss in fb out pd
ebuffer drive vss in vss 1
vshift shifted drive 3m
rout shifted out 5k
.ends teak_buffer
