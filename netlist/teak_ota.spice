* teak_ota first stage

.subckt teak_ota vdd vss inp inn o1 s3 s4 vbn vbpc

* input pair, inp on the o1 side
* nfet_01v8_lvt tt 27C L=3 gm/ID 13.3: 0.73 uA/um, gm/gds 160, Vdsat 0.12 V
xm1 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=28 l=3 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; 20 uA: gm 280 uS; W=28 keeps the tail 50 mV over Vdsat at in = 0.9 V, ss R low 125 C
xm2 nd inn tail vss sky130_fd_pr__nfet_01v8_lvt w=28 l=3 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; matches xm1

* tail, seven units copying iref
* nfet_01v8 tt 27C L=2 gm/ID 13: 1.35 uA/um, Vdsat 0.14 V, headroom at in = 0.9 V
xm0a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit, 6 uA
xm0b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm0c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm0d tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm0e tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm0f tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit
xm0g tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; unit

* mirror, gates on the diode side's cascode drain
* pfet_01v8_lvt tt 27C L=2 gm/ID 7.2: 0.73 uA/um, gm/gds 15 at Vsd 0.3 V, Vdsat 0.23 V
xm3 s3 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; strong inversion: Vsg3 - Vdsat3 leaves the cascode 50 mV at ff 125 C 1.62 V; WL 56 um2, lower gm3 keeps its offset share
xm4 s4 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; matches xm3

* low-voltage cascodes on vbpc
* pfet_01v8_lvt tt 27C L=0.5 gm/ID 17: 0.09 uA/um, Vdsat 0.06 V
xm5 nd vbpc s3 vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=0.5 nf=16 ad=32.48 as=36.54 pd=228.64 ps=257.22 ; weak inversion: lowest Vdsat for the window under Vsg3
xm6 o1 vbpc s4 vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=0.5 nf=16 ad=32.48 as=36.54 pd=228.64 ps=257.22 ; matches xm5

* end dummies that share a diffusion strip with a signal node, so LVS keeps them
* (gate and outer strip on the rail; dummies wholly on a rail are dropped and not listed)
xmd1a o1 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; pair row A B B A, left end
xmd1b o1 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; pair row A B B A, right end
xmd2a nd vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; pair row B A A B, left end
xmd2b nd vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; pair row B A A B, right end
xmd0 tail vss vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; tail row, right end: seven units end on tail
xmd5a s3 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; xm5 island, left end
xmd5b s3 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; xm5 island, right end
xmd6a s4 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; xm6 island, left end
xmd6b s4 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; xm6 island, right end

.ends teak_ota
