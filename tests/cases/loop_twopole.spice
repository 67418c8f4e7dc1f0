* loop_twopole: two-pole follower stand-in with a known loop gain

* first stage: gm of 100 uS into 10 MOhm and 1.59155 pF (A1 = 1000, pole at 10 kHz);
* gm_slope tilts gm with the input level so that the three followers differ
.subckt teak_buffer vdd vss in fb out pd
bgm vss o1 i = 1e-4*(1 + gm_slope*(v(in) - 1.0))*(v(in) - v(fb))
r1 o1 vss 10meg
c1 o1 vss 1.59155p
* second stage: unity buffer behind 1 kOhm, so the bench's 2 pF sets a pole near 80 MHz
ebuffer drive vss o1 vss 1
rout drive out 1k
* fb input: 1 MOhm to ground keeps the current injection finite
rfb fb vss 1meg
.ends teak_buffer
