* teak_ota first stage

.subckt teak_ota vdd vss inp inn o1 vbn vbpc

* input pair, inp on the o1 side
xm1 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 nd inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* tail
xm0a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm0b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm0c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm0d tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm0e tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm0f tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xm0g tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* mirror
xm3 s3 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xm4 s4 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

* cascodes
xm5 nd vbpc s3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm6 o1 vbpc s4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* estimated wire loads
cw1 o1 vss 10f
cw2 nd vss 10f
cw3 tail vss 5f
cw4 s3 vss 3f
cw5 s4 vss 3f

.ends teak_ota
