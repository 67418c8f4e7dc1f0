* teak_ota first stage

.subckt teak_ota vdd vss inp inn o1 vbn vbpc

* input pair, inp on the o1 side
* nfet_01v8_lvt tt 27C L=3 gm/ID 12: 0.96 uA/um, gm/gds 160, Vdsat 0.14 V
xm1 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 20 uA: gm 240 uS; WL 60 um2 for 1.0 mV pair sigma
xm2 nd inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; matches xm1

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
* pfet_01v8_lvt tt 27C L=2 gm/ID 10: 0.33 uA/um, Vsg 0.61 V (0.85 V ss -40C)
xm3 s3 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 ; WL 112 um2: 1.2 mV input share at gm3/gm1 0.83; Vdsat low enough for the cascode at ff hot
xm4 s4 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 ; matches xm3

* low-voltage cascodes on vbpc
* pfet_01v8_lvt tt 27C L=0.5 gm/ID 14: 0.35 uA/um, Vdsat 0.08 V
xm5 nd vbpc s3 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.5 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9 ; weak inversion: Vsg3 - Vdsat3 - Vdsat5 stays positive at ff hot
xm6 o1 vbpc s4 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.5 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9 ; matches xm5

* estimated wire loads
cw1 o1 vss 10f
cw2 nd vss 10f
cw3 tail vss 5f
cw4 s3 vss 3f
cw5 s4 vss 3f

.ends teak_ota
