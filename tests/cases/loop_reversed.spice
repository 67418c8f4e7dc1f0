* loop_reversed: two-pole stand-in with its inputs swapped (positive feedback)

.subckt teak_buffer vdd vss in fb out pd
bgm vss o1 i = 1e-4*(v(fb) - v(in))
r1 o1 vss 10meg
c1 o1 vss 1.59155p
ebuffer drive vss o1 vss 1
rout drive out 1k
rfb fb vss 1meg
.ends teak_buffer
